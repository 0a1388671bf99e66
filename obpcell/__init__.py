"""obpcell: a yield-first SKY130 standard-cell library generated on klayout.db."""
