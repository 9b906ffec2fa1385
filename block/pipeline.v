// Two-channel merge in front of a three-stage four-phase bundled-data pipeline of four byte lanes.

module pipeline (
    input         RESET_B,
    input         RIN_A,
    output        AIN_A,
    input  [31:0] DIN_A,
    input         RIN_B,
    output        AIN_B,
    input  [31:0] DIN_B,
    output        ROUT,
    input         AOUT,
    output [31:0] DOUT
);
    wire        request;
    wire        taken;
    wire [31:0] data;
    wire [3:0]  lane_ack;
    wire [3:0]  lane_request;

    // MERGE
    merge merge (
        .request_a(RIN_A), .ack_a(AIN_A), .data_a(DIN_A),
        .request_b(RIN_B), .ack_b(AIN_B), .data_b(DIN_B),
        .request(request), .taken(taken), .data(data)
    );

    genvar lane;
    generate
        for (lane = 0; lane < 4; lane = lane + 1) begin : lanes
            byte_lane byte_lane (
                .reset_b(RESET_B),
                .request_in(request),
                .ack_in(lane_ack[lane]),
                .data_in(data[8 * lane +: 8]),
                .request_out(lane_request[lane]),
                .ack_out(AOUT),
                .data_out(DOUT[8 * lane +: 8])
            );
        end
    endgenerate

    // ACKNOWLEDGE JOIN
    acknowledge_join4 ack_join (.in(lane_ack), .out(taken));

    // REQUEST JOIN
    join4 request_join (.in(lane_request), .out(ROUT));
endmodule

// Two-channel merge: a mutex picks the channel, whose request, data and acknowledge pass.
module merge (
    input         request_a,
    output        ack_a,
    input  [31:0] data_a,
    input         request_b,
    output        ack_b,
    input  [31:0] data_b,
    output        request,
    input         taken,
    output [31:0] data
);
    wire claim_a, claim_b;
    wire grant_a, grant_b;
    wire granted_a, granted_b;

    // ARBITRATION
    // A claim stays up after its request falls until the lanes have returned taken to 0, so the
    // grant cannot pass to the other channel while the first stages still hold the token.
    sky130_fd_sc_hd__a21o_1 hold_a (.A1(grant_a), .A2(taken), .B1(request_a), .X(claim_a));
    sky130_fd_sc_hd__a21o_1 hold_b (.A1(grant_b), .A2(taken), .B1(request_b), .X(claim_b));
    mutex2_1 mutex (.R1(claim_a), .R2(claim_b), .G1(grant_a), .G2(grant_b));

    // The grants drive 34 loads each, too many for the mutex's filter stage.
    sky130_fd_sc_hd__buf_4 grant_buffer_a (.A(grant_a), .X(granted_a));
    sky130_fd_sc_hd__buf_4 grant_buffer_b (.A(grant_b), .X(granted_b));

    // REQUEST
    sky130_fd_sc_hd__a22o_1 request_select (
        .A1(granted_a), .A2(request_a), .B1(granted_b), .B2(request_b), .X(request)
    );

    // ACKNOWLEDGE
    // Each acknowledge falls only after its own buffered grant has fallen, so a channel that
    // requests again at once finds its grant low. While the other channel holds the grant, the
    // C-element holds its 0 through every edge of taken.
    c2_1 acknowledge_a (.A(granted_a), .B(taken), .Y(ack_a));
    c2_1 acknowledge_b (.A(granted_b), .B(taken), .Y(ack_b));

    // DATA
    genvar index;
    generate
        for (index = 0; index < 32; index = index + 1) begin : bits
            sky130_fd_sc_hd__a22o_1 steer (
                .A1(granted_a), .A2(data_a[index]), .B1(granted_b), .B2(data_b[index]), .X(data[index])
            );
        end
    endgenerate
endmodule

// Four-way join: a tree of C-elements.
module join4 (
    input  [3:0] in,
    output       out
);
    wire low;
    wire high;

    c2_1 join_low (.A(in[0]), .B(in[1]), .Y(low));
    c2_1 join_high (.A(in[2]), .B(in[3]), .Y(high));
    c2_1 join_root (.A(low), .B(high), .Y(out));
endmodule

// Four-way acknowledge join: its root drives taken across the block to the merge, so it is c2_2.
module acknowledge_join4 (
    input  [3:0] in,
    output       out
);
    wire low;
    wire high;

    c2_1 join_low (.A(in[0]), .B(in[1]), .Y(low));
    c2wk_1 join_high (.A(in[2]), .B(in[3]), .Y(high));
    c2_2 join_root (.A(low), .B(high), .Y(out));
endmodule

// One byte through three stages, each with its own controller.
module byte_lane (
    input        reset_b,
    input        request_in,
    output       ack_in,
    input  [7:0] data_in,
    output       request_out,
    input        ack_out,
    output [7:0] data_out
);
    wire       request_1, request_2;
    wire       done_1, done_2, done_3;
    wire [7:0] data_1, data_2;

    stage stage_1 (
        .reset_b(reset_b), .request_in(request_in), .next_done(done_2),
        .data_in(data_in), .done(done_1), .request_out(request_1), .data_out(data_1)
    );
    stage stage_2 (
        .reset_b(reset_b), .request_in(request_1), .next_done(done_3),
        .data_in(data_1), .done(done_2), .request_out(request_2), .data_out(data_2)
    );
    stage stage_3 (
        .reset_b(reset_b), .request_in(request_2), .next_done(ack_out),
        .data_in(data_2), .done(done_3), .request_out(request_out), .data_out(data_out)
    );

    assign ack_in = done_1;
endmodule

// Pipeline stage: admission, C-element controller, latches, chi datapath, matched delay and launch.
module stage (
    input        reset_b,
    input        request_in,
    input        next_done,
    input  [7:0] data_in,
    output       done,
    output       request_out,
    output [7:0] data_out
);
    wire       delay_empty;
    wire       admitted;
    wire       next_empty;
    wire       gate;
    wire [7:0] latched;
    wire [7:0] kept;
    wire [3:0] delay;

    // CONTROLLER
    // A request is admitted only once the matched delay has drained. Done then rises with delay[3]
    // low, so launch cannot raise the next request before a full matched delay. Reset clears done
    // in the controller itself, and with it launch, the next stage's admit and the matched delay;
    // the environment holds RIN_A, RIN_B and AOUT low meanwhile.
    sky130_fd_sc_hd__inv_1 drained (.A(delay[3]), .Y(delay_empty));
    sky130_fd_sc_hd__inv_1 next_invert (.A(next_done), .Y(next_empty));
    c2p_1 admit (.A(request_in), .B(delay_empty), .Y(admitted));
    c2rn_1 controller (.A(admitted), .B(next_empty), .RESET_B(reset_b), .Y(done));
    sky130_fd_sc_hd__clkinv_2 latch_gate (.A(done), .Y(gate));

    // LATCHES
    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : bits
            sky130_fd_sc_hd__dlxtp_1 latch (.D(data_in[index]), .GATE(gate), .Q(latched[index]));
            sky130_fd_sc_hd__and2b_1 chi_and (
                .A_N(latched[(index + 1) % 8]), .B(latched[(index + 2) % 8]), .X(kept[index])
            );
            sky130_fd_sc_hd__xor2_1 chi_xor (.A(latched[index]), .B(kept[index]), .X(data_out[index]));
        end
    endgenerate

    // MATCHED DELAY
    sky130_fd_sc_hd__dlygate4sd3_1 delay_0 (.A(done), .X(delay[0]));
    sky130_fd_sc_hd__dlygate4sd3_1 delay_1 (.A(delay[0]), .X(delay[1]));
    sky130_fd_sc_hd__dlygate4sd3_1 delay_2 (.A(delay[1]), .X(delay[2]));
    sky130_fd_sc_hd__buf_2 delay_3 (.A(delay[2]), .X(delay[3]));

    // LAUNCH
    // The request rises at the end of the matched delay and falls as soon as done falls.
    c2p_1 launch (.A(done), .B(delay[3]), .Y(request_out));
endmodule
