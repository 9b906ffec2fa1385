// Two-input C-element with active-low reset: Y = 0 while RESET_B is low, else as c2_1; specify from Liberty by interlockcells.views.specify.
`timescale 1ns / 1ps
`celldefine
module c2rn_1 (
    input  A,
    input  B,
    input  RESET_B,
    output Y,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    reg state;                          // x at power-up, as a statetable has no initial state
    reg held;                           // next state with RESET_B high

    // An unknown input gives x only where its two values would give different outputs.
    always @(A or B or RESET_B) begin
        held = state;
        if (A === B && (A === 1'b0 || A === 1'b1))
            held = A;
        else if (A === 1'b0 || A === 1'b1) begin
            if (B !== 1'b0 && B !== 1'b1 && held !== A)
                held = 1'bx;
        end else if (B === 1'b0 || B === 1'b1) begin
            if (held !== B)
                held = 1'bx;
        end else
            held = 1'bx;

        if (RESET_B === 1'b0)
            state = 1'b0;
        else if (RESET_B === 1'b1)
            state = held;
        else
            state = held === 1'b0 ? 1'b0 : 1'bx;
    end

    assign Y = state;

    specify
        (A => Y) = (0.276, 0.370);
        (B => Y) = (0.276, 0.374);
        (RESET_B => Y) = (0.299, 0.288);
        $width(negedge RESET_B, 0.650);
    endspecify
endmodule
`endcelldefine
