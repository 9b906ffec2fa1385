// Two-way mutex: G1 follows R1 while G2 is low, G2 follows R2 while G1 is low, both hold when R1 = R2 = 1; specify from Liberty by interlockcells.views.specify.
`timescale 1ns / 1ps
`celldefine
module mutex2_1 (
    input  R1,
    input  R2,
    output G1,
    output G2,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    reg [1:0] state;                    // {G1, G2}, x at power-up, as a statetable has no initial state

    // Next grants for known requests. Requests that rise together from no grant give x on
    // both: the statetable cannot say which one the latch resolves to.
    function [1:0] next;
        input r1, r2;
        input [1:0] held;
        begin
            if (!r1 && !r2)
                next = 2'b00;
            else if (r1 && !r2)
                next = 2'b10;
            else if (!r1 && r2)
                next = 2'b01;
            else if (held === 2'b10 || held === 2'b01)
                next = held;
            else
                next = 2'bxx;
        end
    endfunction

    // An unknown request gives x only on the grants that its two values would set apart.
    reg [1:0] merged, trial;
    reg seen;
    integer r1, r2;
    always @(R1 or R2) begin
        seen = 1'b0;
        merged = 2'bxx;
        for (r1 = 0; r1 < 2; r1 = r1 + 1)
            for (r2 = 0; r2 < 2; r2 = r2 + 1)
                if (R1 !== (r1 ? 1'b0 : 1'b1) && R2 !== (r2 ? 1'b0 : 1'b1)) begin
                    trial = next(r1[0], r2[0], state);
                    merged = seen ? {merged[1] === trial[1] ? trial[1] : 1'bx,
                                     merged[0] === trial[0] ? trial[0] : 1'bx} : trial;
                    seen = 1'b1;
                end
        state = merged;
    end

    assign G1 = state[1];
    assign G2 = state[0];

    specify
        (R1 => G1) = (0.393, 0.251);
        (negedge R2 => (G1 -: R2)) = 0.554;
        (negedge R1 => (G2 -: R1)) = 0.554;
        (R2 => G2) = (0.393, 0.251);
    endspecify
endmodule
`endcelldefine
