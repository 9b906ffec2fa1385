// Two-input C-element held by a weak feedback inverter: Y follows A when A equals B, else holds; specify from Liberty by interlockcells.views.specify.
`timescale 1ns / 1ps
`celldefine
module c2wk_1 (
    input  A,
    input  B,
    output Y,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    reg state;                          // x at power-up, as a statetable has no initial state

    // An unknown input gives x only where its two values would give different outputs.
    always @(A or B) begin
        if (A === B && (A === 1'b0 || A === 1'b1))
            state = A;
        else if (A === 1'b0 || A === 1'b1) begin
            if (B !== 1'b0 && B !== 1'b1 && state !== A)
                state = 1'bx;
        end else if (B === 1'b0 || B === 1'b1) begin
            if (state !== B)
                state = 1'bx;
        end else
            state = 1'bx;
    end

    assign Y = state;


    specify
        (A => Y) = (0.360, 0.552);
        (B => Y) = (0.352, 0.550);
    endspecify
endmodule
`endcelldefine
