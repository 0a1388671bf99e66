"""Checks that read a layout or a view and judge it: cut redundancy, LEF against GDS, XOR against the kit, planted faults."""
