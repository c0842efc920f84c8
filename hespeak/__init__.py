"""T-coil cascode LNA for the IHP SG13G2 open PDK."""
