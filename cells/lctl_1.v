// Semi-decoupled four-phase latch controller: AIN and ROUT are stored, LT is high only when both are low; specify from Liberty by interlockcells.views.specify.
`timescale 1ns / 1ps
`celldefine
module lctl_1 (
    output AIN,
    input  AOUT,
    output LT,
    input  RESET_B,
    input  RIN,
    output ROUT,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    reg [1:0] state;                    // {AIN, ROUT}, x at power-up, as a statetable has no initial state

    // C-element with x only where the unknown input's two values give different outputs
    function muller;
        input p, q, held;
        begin
            if (p === 1'b1 && q === 1'b1)
                muller = 1'b1;
            else if (p === 1'b0 && q === 1'b0)
                muller = 1'b0;
            else if ((p === 1'b1 || q === 1'b1) && (p === 1'b0 || q === 1'b0))
                muller = held;
            else if (p === 1'b1 || q === 1'b1)
                muller = held === 1'b1 ? 1'b1 : 1'bx;
            else if (p === 1'b0 || q === 1'b0)
                muller = held === 1'b0 ? 1'b0 : 1'bx;
            else
                muller = 1'bx;
        end
    endfunction

    function cleared;
        input reset_b, value;
        begin
            if (reset_b === 1'b0)
                cleared = 1'b0;
            else if (reset_b === 1'b1)
                cleared = value;
            else
                cleared = value === 1'b0 ? 1'b0 : 1'bx;
        end
    endfunction

    // AIN follows RIN once ROUT is low, ROUT follows AIN once AOUT is low, and the
    // statetable is applied until it rests, as RIN rising can raise both.
    reg [1:0] following;
    integer round;
    always @(RIN or AOUT or RESET_B) begin
        for (round = 0; round < 3; round = round + 1) begin
            following[1] = cleared(RESET_B, muller(RIN, ~state[0], state[1]));
            following[0] = cleared(RESET_B, muller(state[1], ~AOUT, state[0]));
            state = following;
        end
    end

    assign AIN = state[1];
    assign ROUT = state[0];
    assign LT = ~(state[1] | state[0]);

    specify
    endspecify
endmodule
`endcelldefine
