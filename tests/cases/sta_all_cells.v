// A small netlist that uses every obpcell cell, for OpenSTA (project-written test input).
module all_cells (a, y, hi, lo);
    input a;
    output y, hi, lo;
    wire n1, n2, n3;
    obpcell__inv_1 u_inv1 (.A(a), .Y(n1));
    obpcell__inv_2 u_inv2 (.A(n1), .Y(n2));
    obpcell__buf_2 u_buf2 (.A(n2), .X(n3));
    obpcell__buf_4 u_buf4 (.A(n3), .X(y));
    obpcell__tiehi_1 u_hi (.HI(hi));
    obpcell__tielo_1 u_lo (.LO(lo));
    obpcell__tap_2 u_tap ();
    obpcell__fill_1 u_fill1 ();
    obpcell__fill_2 u_fill2 ();
    obpcell__decap_7 u_decap ();
endmodule
