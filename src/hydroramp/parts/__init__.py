"""Parts: each module holds one part's ports and devices, the part's single source for every view."""
