// obpcell behavioural models, written from the cell descriptions
`timescale 1ns / 1ps

module obpcell__ccal_inv_1 (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPC, VPCB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPC;
    inout VPCB;
    inout VPWR;
`endif
    assign Y = ~A;
endmodule

module obpcell__ccal_buf_1 (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPC, VPCB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPC;
    inout VPCB;
    inout VPWR;
`endif
    assign Y = A;
endmodule

module obpcell__ccal_nand2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPC, VPCB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPC;
    inout VPCB;
    inout VPWR;
`endif
    assign Y = ~(A&B);
endmodule

module obpcell__ccal_nor2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPC, VPCB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPC;
    inout VPCB;
    inout VPWR;
`endif
    assign Y = ~(A|B);
endmodule

module obpcell__ccal_xor2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPC, VPCB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPC;
    inout VPCB;
    inout VPWR;
`endif
    assign Y = (A&~B)|(~A&B);
endmodule

module obpcell__ccal_xnor2_1 (A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPC, VPCB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND;
    inout VNB;
    inout VPB;
    inout VPC;
    inout VPCB;
    inout VPWR;
`endif
    assign Y = (A&B)|(~A&~B);
endmodule
