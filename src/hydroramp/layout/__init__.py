"""Layout: klayout.db cells of SG13_dev PCells, drawn in one KLayout process."""
