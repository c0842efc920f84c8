"""Layout of the project's cells with the kit's SG13_dev PCells."""
