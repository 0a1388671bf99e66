// obpcell behavioural models, written from the cell descriptions
`timescale 1ns / 1ps

module obpcell__inv_1 (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__inv_2 (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__inv_4 (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__inv_8 (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__buf_1 (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__buf_2 (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__buf_4 (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__buf_8 (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__clkbuf_4 (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__nand2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A&B);
endmodule

module obpcell__nor2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A|B);
endmodule

module obpcell__nand3_1 (A, B, C, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A&B&C);
endmodule

module obpcell__nor3_1 (A, B, C, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A|B|C);
endmodule

module obpcell__and2_1 (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A&B;
endmodule

module obpcell__and3_1 (A, B, C, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A&B&C;
endmodule

module obpcell__or2_1 (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A|B;
endmodule

module obpcell__or3_1 (A, B, C, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A|B|C;
endmodule

module obpcell__and2_2 (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A&B;
endmodule

module obpcell__or2_2 (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A|B;
endmodule

module obpcell__aoi21_1 (A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1&A2)|B1);
endmodule

module obpcell__oai21_1 (A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1|A2)&B1);
endmodule

module obpcell__aoi22_1 (A1, A2, B1, B2, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    input B2;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1&A2)|(B1&B2));
endmodule

module obpcell__oai22_1 (A1, A2, B1, B2, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    input B2;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1|A2)&(B1|B2));
endmodule

module obpcell__nand2_2 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A&B);
endmodule

module obpcell__nor2_2 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A|B);
endmodule

module obpcell__tiehi_1 (HI
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign HI = 1'b1;
endmodule

module obpcell__tielo_1 (LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign LO = 1'b0;
endmodule

module obpcell__xor2_1 (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A&~B)|(~A&B);
endmodule

module obpcell__xnor2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = (A&B)|(~A&~B);
endmodule

module obpcell__mux2_1 (A0, A1, S, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A0;
    input A1;
    input S;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A0&~S)|(A1&S);
endmodule

module obpcell__maj3_1 (A, B, C, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A&B)|(A&C)|(B&C);
endmodule

module obpcell__ha_1 (A, B, COUT, SUM
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output COUT;
    output SUM;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign COUT = A&B;
    assign SUM = (A&~B)|(~A&B);
endmodule

module obpcell__fa_1 (A, B, CIN, COUT, SUM
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input CIN;
    output COUT;
    output SUM;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign COUT = (A&B)|(CIN&(A|B));
    assign SUM = (A&~B&~CIN)|(~A&B&~CIN)|(~A&~B&CIN)|(A&B&CIN);
endmodule

module obpcell__xor2_2 (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A&~B)|(~A&B);
endmodule

module obpcell__mux2_2 (A0, A1, S, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A0;
    input A1;
    input S;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A0&~S)|(A1&S);
endmodule

module obpcell__tap_2 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND;
    inout VPWR;
`endif
endmodule

module obpcell__fill_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
endmodule

module obpcell__fill_2 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
endmodule

module obpcell__decap_7 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
endmodule

module obpcell__inv_1_hvt (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__inv_2_hvt (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__inv_4_hvt (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__inv_8_hvt (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__buf_1_hvt (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__buf_2_hvt (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__buf_4_hvt (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__buf_8_hvt (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__clkbuf_4_hvt (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A;
endmodule

module obpcell__nand2_1_hvt (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A&B);
endmodule

module obpcell__nor2_1_hvt (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A|B);
endmodule

module obpcell__nand3_1_hvt (A, B, C, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A&B&C);
endmodule

module obpcell__nor3_1_hvt (A, B, C, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A|B|C);
endmodule

module obpcell__and2_1_hvt (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A&B;
endmodule

module obpcell__and3_1_hvt (A, B, C, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A&B&C;
endmodule

module obpcell__or2_1_hvt (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A|B;
endmodule

module obpcell__or3_1_hvt (A, B, C, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A|B|C;
endmodule

module obpcell__and2_2_hvt (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A&B;
endmodule

module obpcell__or2_2_hvt (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = A|B;
endmodule

module obpcell__aoi21_1_hvt (A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1&A2)|B1);
endmodule

module obpcell__oai21_1_hvt (A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1|A2)&B1);
endmodule

module obpcell__aoi22_1_hvt (A1, A2, B1, B2, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    input B2;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1&A2)|(B1&B2));
endmodule

module obpcell__oai22_1_hvt (A1, A2, B1, B2, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A1;
    input A2;
    input B1;
    input B2;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~((A1|A2)&(B1|B2));
endmodule

module obpcell__nand2_2_hvt (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A&B);
endmodule

module obpcell__nor2_2_hvt (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = ~(A|B);
endmodule

module obpcell__tiehi_1_hvt (HI
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign HI = 1'b1;
endmodule

module obpcell__tielo_1_hvt (LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign LO = 1'b0;
endmodule

module obpcell__xor2_1_hvt (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A&~B)|(~A&B);
endmodule

module obpcell__xnor2_1_hvt (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign Y = (A&B)|(~A&~B);
endmodule

module obpcell__mux2_1_hvt (A0, A1, S, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A0;
    input A1;
    input S;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A0&~S)|(A1&S);
endmodule

module obpcell__maj3_1_hvt (A, B, C, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input C;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A&B)|(A&C)|(B&C);
endmodule

module obpcell__ha_1_hvt (A, B, COUT, SUM
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output COUT;
    output SUM;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign COUT = A&B;
    assign SUM = (A&~B)|(~A&B);
endmodule

module obpcell__fa_1_hvt (A, B, CIN, COUT, SUM
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    input CIN;
    output COUT;
    output SUM;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign COUT = (A&B)|(CIN&(A|B));
    assign SUM = (A&~B&~CIN)|(~A&B&~CIN)|(~A&~B&CIN)|(A&B&CIN);
endmodule

module obpcell__xor2_2_hvt (A, B, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A&~B)|(~A&B);
endmodule

module obpcell__mux2_2_hvt (A0, A1, S, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A0;
    input A1;
    input S;
    output X;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    assign X = (A0&~S)|(A1&S);
endmodule
