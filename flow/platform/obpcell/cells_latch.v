// Yosys latch map for the obpcell platform (LATCH_MAP_FILE): the generic latches onto
// obpcell__dlxtp_1 (transparent while GATE is high). The library has no active-low latch,
// so $_DLATCH_N_ inverts its enable with obpcell__inv_1.
module $_DLATCH_P_ (input E, input D, output Q);
  obpcell__dlxtp_1 _TECHMAP_REPLACE_ (
    .D(D),
    .GATE(E),
    .Q(Q)
  );
endmodule

module $_DLATCH_N_ (input E, input D, output Q);
  wire en;
  obpcell__inv_1 \_TECHMAP_REPLACE_.inv  (
    .A(E),
    .Y(en)
  );
  obpcell__dlxtp_1 _TECHMAP_REPLACE_ (
    .D(D),
    .GATE(en),
    .Q(Q)
  );
endmodule
