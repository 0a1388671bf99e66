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

module obpcell__dfxtp_1 (CLK, D, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= D;
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__dfrtp_1 (CLK, D, RESET_B, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input RESET_B;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK or negedge RESET_B)
        if (~RESET_B) IQ <= 1'b0;
        else IQ <= D;
    assign Q = IQ;
    specify
        (negedge RESET_B => (Q +: 1'b0)) = (0, 0);
        $recovery(posedge RESET_B, posedge CLK, 0);
        $removal(posedge RESET_B, posedge CLK, 0);
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__dlxtp_1 (D, GATE, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input D;
    input GATE;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    specify
        (posedge GATE => (Q +: IQ)) = (0, 0);
        (D => Q) = (0, 0);
        $setup(D, negedge GATE, 0);
        $hold(negedge GATE, D, 0);
        $width(posedge GATE, 0);
        $width(negedge GATE, 0);
    endspecify
endmodule

module obpcell__sdfxtp_1 (CLK, D, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&D);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__sdfxtp_2 (CLK, D, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&D);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__edfxtp_1 (CLK, D, DE, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (DE&D)|(~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__edfxtp_2 (CLK, D, DE, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (DE&D)|(~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__sedfxtp_1 (CLK, D, DE, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&DE&D)|(~SE&~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__sedfxtp_2 (CLK, D, DE, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&DE&D)|(~SE&~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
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

module obpcell__dfxtp_1_hvt (CLK, D, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= D;
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__dfrtp_1_hvt (CLK, D, RESET_B, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input RESET_B;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK or negedge RESET_B)
        if (~RESET_B) IQ <= 1'b0;
        else IQ <= D;
    assign Q = IQ;
    specify
        (negedge RESET_B => (Q +: 1'b0)) = (0, 0);
        $recovery(posedge RESET_B, posedge CLK, 0);
        $removal(posedge RESET_B, posedge CLK, 0);
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__dlxtp_1_hvt (D, GATE, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input D;
    input GATE;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @* if (GATE) IQ = D;
    assign Q = IQ;
    specify
        (posedge GATE => (Q +: IQ)) = (0, 0);
        (D => Q) = (0, 0);
        $setup(D, negedge GATE, 0);
        $hold(negedge GATE, D, 0);
        $width(posedge GATE, 0);
        $width(negedge GATE, 0);
    endspecify
endmodule

module obpcell__sdfxtp_1_hvt (CLK, D, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&D);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__sdfxtp_2_hvt (CLK, D, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&D);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__edfxtp_1_hvt (CLK, D, DE, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (DE&D)|(~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__edfxtp_2_hvt (CLK, D, DE, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (DE&D)|(~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__sedfxtp_1_hvt (CLK, D, DE, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&DE&D)|(~SE&~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule

module obpcell__sedfxtp_2_hvt (CLK, D, DE, SE, SI, Q
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input CLK;
    input D;
    input DE;
    input SE;
    input SI;
    output Q;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPWR;
`endif
    reg IQ;
    always @(posedge CLK) IQ <= (SE&SI)|(~SE&DE&D)|(~SE&~DE&IQ);
    assign Q = IQ;
    specify
        (posedge CLK => (Q +: IQ)) = (0, 0);
        $setup(D, posedge CLK, 0);
        $hold(posedge CLK, D, 0);
        $setup(DE, posedge CLK, 0);
        $hold(posedge CLK, DE, 0);
        $setup(SE, posedge CLK, 0);
        $hold(posedge CLK, SE, 0);
        $setup(SI, posedge CLK, 0);
        $hold(posedge CLK, SI, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule
