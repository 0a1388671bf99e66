"""Row cells: the template frame, CMOS stages, and the library of cell descriptions."""
