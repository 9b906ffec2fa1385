// Asymmetric C-element whose input B takes part only in the rise of Y, with specify from Liberty by interlockcells.views.specify.
`timescale 1ns / 1ps
`celldefine
module c2p_1 (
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
        if (A === 1'b0)
            state = 1'b0;
        else if (A === 1'b1) begin
            if (B === 1'b1)
                state = 1'b1;
            else if (B !== 1'b0 && state !== 1'b1)
                state = 1'bx;
        end else if (B !== 1'b0 || state !== 1'b0)
            state = 1'bx;
    end

    assign Y = state;

    specify
        (A => Y) = (0.210, 0.171);
        (posedge B => (Y +: B)) = 0.215;
    endspecify
endmodule
`endcelldefine
