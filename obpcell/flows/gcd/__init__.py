"""ORFS gcd on obpcell and on the kit, with DRC and gate-level simulation."""
