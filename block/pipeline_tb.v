// Token testbench for the pipeline block, with two four-phase producers and one consumer.
`timescale 1ns / 1ps
module pipeline_tb;
    parameter integer TOKENS      = 64;         // both channels together, channel A sends the odd one
    parameter integer WAIT_STEPS  = 100000;     // bound on every handshake wait
    parameter integer RESET_STEPS = 10000;
    parameter integer DRAIN_STEPS = 10000;
    parameter [31:0]  SEED        = 32'h1ACE_B00C;
    parameter [31:0]  SEED_B      = 32'h5EED_0B0B;
    parameter integer STALL       = 0;          // 1: the consumer stalls, then answers after random waits
    parameter integer HELD        = 0;          // tokens the block takes while the consumer stalls
    parameter integer QUIET_STEPS = 20000;      // quiet AIN and RIN that end a stall
    parameter integer PAUSE_STEPS = 1000;       // bound on a random consumer wait
    parameter integer IDLE_STEPS_A = 600;       // bound on a random wait of producer A
    parameter integer IDLE_STEPS_B = 900;       // bound on a random wait of producer B
    localparam real   STEP        = 0.01;       // ns
    localparam integer SENT_A     = (TOKENS + 1) / 2;
    localparam integer SENT_B     = TOKENS / 2;

    reg         RESET_B;
    reg         RIN_A;
    reg         RIN_B;
    reg         AOUT;
    reg  [31:0] DIN_A;
    reg  [31:0] DIN_B;
    wire        AIN_A;
    wire        AIN_B;
    wire        ROUT;
    wire [31:0] DOUT;

    // Tokens of channel c are sent[c][index], and order[n] is {channel, index} of output token n.
    reg  [31:0] sent [0:1][0:TOKENS - 1];
    reg  [31:0] order [0:TOKENS - 1];
    integer     produced [0:1];
    integer     taken [0:1];                    // tokens of each channel for which its AIN rose
    integer     passed [0:1];                   // tokens of the other channel taken while one waits
    integer     overlaps [0:1];                 // requests that rose with the other request up
    integer     contended = 0;                  // of those, the other request not yet acknowledged
    integer     most_passed = 0;
    integer     accepted = 0;                   // tokens for which AIN_A or AIN_B rose
    integer     measured = -1;                  // tokens held at the last stall
    integer     pause_seed = SEED;
    integer     idle_seed_a = SEED + 1;
    integer     idle_seed_b = SEED + 2;
    reg         watching = 1'b0;                // AIN and ROUT must stay known
    reg         finished = 1'b0;
`ifndef FUNCTIONAL
    reg [1023:0] sdf_file;
`endif

    pipeline dut (
        .RESET_B(RESET_B),
        .RIN_A(RIN_A),
        .AIN_A(AIN_A),
        .DIN_A(DIN_A),
        .RIN_B(RIN_B),
        .AIN_B(AIN_B),
        .DIN_B(DIN_B),
        .ROUT(ROUT),
        .AOUT(AOUT),
        .DOUT(DOUT)
    );

    // DATA
    function [7:0] chi(input [7:0] x);
        integer index;
        for (index = 0; index < 8; index = index + 1)
            chi[index] = x[index] ^ (~x[(index + 1) % 8] & x[(index + 2) % 8]);
    endfunction

    function [31:0] expected(input [31:0] word);
        integer lane;
        for (lane = 0; lane < 4; lane = lane + 1)
            expected[8 * lane +: 8] = chi(chi(chi(word[8 * lane +: 8])));
    endfunction

    // Galois LFSR on x^32 + x^22 + x^2 + x + 1, stepped a whole word at a time.
    function [31:0] next_word(input [31:0] word);
        integer shift;
        begin
            next_word = word;
            for (shift = 0; shift < 32; shift = shift + 1)
                next_word = {1'b0, next_word[31:1]} ^ (next_word[0] ? 32'h8020_0003 : 32'h0);
        end
    endfunction

    // CHANNELS
    function string name(input integer channel);
        name = channel ? "B" : "A";
    endfunction

    function integer count(input integer channel);
        count = channel ? SENT_B : SENT_A;
    endfunction

    function request(input integer channel);
        request = channel ? RIN_B : RIN_A;
    endfunction

    function acknowledge(input integer channel);
        acknowledge = channel ? AIN_B : AIN_A;
    endfunction

    // VERDICT
    task automatic fail(input string reason);
        if (!finished) begin
            finished = 1;
            $display("FAIL %0s", reason);
            $fatal(0);
        end
    endtask

    always @(AIN_A or AIN_B or ROUT)
        if (watching && ^{AIN_A, AIN_B, ROUT} === 1'bx)
            fail($sformatf("x on AIN_A=%b AIN_B=%b ROUT=%b at %t", AIN_A, AIN_B, ROUT, $realtime));

    // ACKNOWLEDGES
    // Every rise of AIN takes the token that its channel offers, so the order of the rises is the
    // order in which the tokens must leave the block.
    task automatic acknowledged(input integer channel);
        integer other;
        begin
            other = 1 - channel;
            if (request(channel) !== 1'b1)
                fail($sformatf("AIN_%0s rose with RIN_%0s=%b at %t", name(channel), name(channel), request(channel),
                               $realtime));
            if (taken[channel] >= produced[channel])
                fail($sformatf("AIN_%0s rose for token %0d, which channel %0s has not sent", name(channel),
                               taken[channel], name(channel)));
            order[accepted] = {channel[0], taken[channel][30:0]};
            taken[channel] = taken[channel] + 1;
            accepted = accepted + 1;
            passed[channel] = 0;

            // A waiting request may see at most one token of the other channel go first.
            if (request(other) === 1'b1 && acknowledge(other) === 1'b0) begin
                passed[other] = passed[other] + 1;
                most_passed = passed[other] > most_passed ? passed[other] : most_passed;
                if (passed[other] > 1)
                    fail($sformatf("channel %0s passed over %0d times at its token %0d", name(other), passed[other],
                                   taken[other]));
            end
        end
    endtask

    task automatic released(input integer channel);
        if (request(channel) !== 1'b0)
            fail($sformatf("AIN_%0s fell with RIN_%0s=%b at %t", name(channel), name(channel), request(channel),
                           $realtime));
    endtask

    always @(posedge AIN_A)
        if (watching && AIN_A === 1'b1)
            acknowledged(0);

    always @(negedge AIN_A)
        if (watching && AIN_A === 1'b0)
            released(0);

    always @(posedge AIN_B)
        if (watching && AIN_B === 1'b1)
            acknowledged(1);

    always @(negedge AIN_B)
        if (watching && AIN_B === 1'b0)
            released(1);

    // HANDSHAKE WAITS
    task automatic wait_ain(input integer channel, input level, input integer token);
        integer steps;
        for (steps = 0; acknowledge(channel) !== level; steps = steps + 1) begin
            if (steps == WAIT_STEPS)
                fail($sformatf("stall: AIN_%0s=%b, not %b, after %0d steps at its token %0d", name(channel),
                               acknowledge(channel), level, steps, token));
            #STEP;
        end
    endtask

    task automatic wait_rout(input level, input integer token);
        integer steps;
        for (steps = 0; ROUT !== level; steps = steps + 1) begin
            if (steps == WAIT_STEPS)
                fail($sformatf("stall: ROUT=%b, not %b, after %0d steps at token %0d", ROUT, level, steps, token));
            #STEP;
        end
    endtask

    // PRODUCERS
    // Half of the waits are zero, so that requests also follow each other back to back.
    task automatic idle(input integer channel);
        integer steps;
        begin
            if (channel)
                steps = $random(idle_seed_b) & 1 ? 0 : $unsigned($random(idle_seed_b)) % (IDLE_STEPS_B + 1);
            else
                steps = $random(idle_seed_a) & 1 ? 0 : $unsigned($random(idle_seed_a)) % (IDLE_STEPS_A + 1);
            #(steps * STEP);
        end
    endtask

    task automatic drive(input integer channel, input level, input [31:0] word);
        if (channel) begin
            RIN_B = level;
            DIN_B = word;
        end else begin
            RIN_A = level;
            DIN_A = word;
        end
    endtask

    // DIN is driven to x outside each request, so a latch that samples it late is seen at DOUT.
    // Producer B runs half a step behind A, because the mutex model cannot resolve two requests
    // that rise in one time step.
    task automatic produce(input integer channel);
        integer token;
        integer other;
        reg [31:0] word;
        realtime requested;
        begin
            other = 1 - channel;
            word = channel ? SEED_B : SEED;
            if (channel)
                #(STEP / 2);
            for (token = 0; token < count(channel); token = token + 1) begin
                idle(channel);
                word = next_word(word);
                sent[channel][token] = word;
                produced[channel] = token + 1;
                drive(channel, 1'b0, word);
                #STEP;

                if (request(other) === 1'b1) begin
                    overlaps[channel] = overlaps[channel] + 1;
                    if (acknowledge(other) === 1'b0)
                        contended = contended + 1;
                end
                drive(channel, 1'b1, word);
                requested = $realtime;
                wait_ain(channel, 1'b1, token);
`ifndef FUNCTIONAL
                if ($realtime == requested)
                    fail($sformatf("AIN_%0s followed RIN_%0s in zero time in a timed run", name(channel),
                                   name(channel)));
`endif
                idle(channel);
                #STEP;
                drive(channel, 1'b0, 32'bx);
                wait_ain(channel, 1'b0, token);
                #STEP;
            end
        end
    endtask

    // CONSUMER
    task automatic pause;
        integer steps;
        if (STALL)
            for (steps = $unsigned($random(pause_seed)) % (PAUSE_STEPS + 1); steps > 0; steps = steps - 1)
                #STEP;
    endtask

    // The consumer holds AOUT low until every AIN and RIN has been quiet for QUIET_STEPS, so the
    // block is full. Every token for which an AIN rose after the consumer's last AOUT is then held.
    task automatic stall(input integer token, input [31:0] want);
        integer steps;
        integer quiet;
        integer held;
        reg [3:0] last;
        begin
            last = {AIN_A, AIN_B, RIN_A, RIN_B};
            quiet = 0;
            for (steps = 0; quiet < QUIET_STEPS; steps = steps + 1) begin
                if (steps == WAIT_STEPS)
                    fail($sformatf("never quiet: AIN or RIN still moving after %0d steps at token %0d", steps, token));
                #STEP;
                quiet = {AIN_A, AIN_B, RIN_A, RIN_B} === last ? quiet + 1 : 0;
                last = {AIN_A, AIN_B, RIN_A, RIN_B};
            end

            held = accepted - token;
            if (accepted == TOKENS)
                fail($sformatf("every token taken while the consumer stalled at token %0d", token));
            if (held != HELD)
                fail($sformatf("held count %0d while the consumer stalled at token %0d, want %0d", held, token, HELD));
            if (ROUT !== 1'b1 || DOUT !== want)
                fail($sformatf("token %0d not held: ROUT=%b DOUT=%h after the stall", token, ROUT, DOUT));
            measured = held;
        end
    endtask

    // Names the token of either channel that DOUT carries, if it is a token that was sent.
    task automatic misplaced(input integer token, input integer channel, input integer index);
        integer source;
        integer other;
        for (source = 0; source < 2; source = source + 1)
            for (other = 0; other < produced[source]; other = other + 1)
                if ((source != channel || other != index) && DOUT === expected(sent[source][other]))
                    fail($sformatf("out of order: token %0d of channel %0s arrived in place of token %0d of channel %0s",
                                   other, name(source), index, name(channel)));
    endtask

    task automatic consume;
        integer token;
        integer channel;
        integer index;
        reg [31:0] want;
        begin
            for (token = 0; token < TOKENS; token = token + 1) begin
                wait_rout(1'b1, token);
                if (^DOUT === 1'bx)
                    fail($sformatf("x on DOUT=%h at token %0d", DOUT, token));
                if (token >= accepted)
                    fail($sformatf("ROUT rose for token %0d, but only %0d tokens were acknowledged", token, accepted));
                channel = order[token][31];
                index = order[token][30:0];
                want = expected(sent[channel][index]);
                if (DOUT !== want) begin
                    misplaced(token, channel, index);
                    fail($sformatf("wrong token %0d: DOUT=%h, want %h from DIN_%0s=%h", token, DOUT, want,
                                   name(channel), sent[channel][index]));
                end
                if (STALL && (token == 0 || token == TOKENS / 2))
                    stall(token, want);
                pause;
                #STEP;
                AOUT = 1'b1;
                wait_rout(1'b0, token);
                pause;
                #STEP;
                AOUT = 1'b0;
            end
        end
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);
`ifndef FUNCTIONAL
        if (!$value$plusargs("sdf=%s", sdf_file))
            fail("no +sdf=FILE for the kit's timing models");
        $sdf_annotate(sdf_file, dut);
`endif

        if (TOKENS < 2)
            fail($sformatf("%0d tokens, at least one for each channel is needed", TOKENS));
        if (STALL && (HELD < 1 || TOKENS - TOKENS / 2 <= HELD))
            fail($sformatf("a stall run needs HELD of at least 1 and more than 2 * HELD tokens, not %0d and %0d",
                           HELD, TOKENS));

        produced[0] = 0;
        produced[1] = 0;
        taken[0] = 0;
        taken[1] = 0;
        passed[0] = 0;
        passed[1] = 0;
        overlaps[0] = 0;
        overlaps[1] = 0;
        RIN_A = 1'b0;
        RIN_B = 1'b0;
        AOUT = 1'b0;
        DIN_A = 32'bx;
        DIN_B = 32'bx;

        // RESET
        // With +no_reset RESET_B is never asserted, and the C-elements keep their power-up x.
        RESET_B = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
        repeat (RESET_STEPS) #STEP;
        if (^{AIN_A, AIN_B, ROUT} === 1'bx)
            fail($sformatf("x on AIN_A=%b AIN_B=%b ROUT=%b before the first token", AIN_A, AIN_B, ROUT));
        if ({AIN_A, AIN_B, ROUT} !== 3'b000)
            fail($sformatf("AIN_A=%b AIN_B=%b ROUT=%b before the first token, want 0 0 0", AIN_A, AIN_B, ROUT));
        RESET_B = 1'b1;
        watching = 1;
        #STEP;

        // TOKENS
        fork
            produce(0);
            produce(1);
            consume;
        join

        // DRAIN
        repeat (DRAIN_STEPS) begin
            #STEP;
            if (ROUT !== 1'b0)
                fail($sformatf("extra token: ROUT=%b after token %0d", ROUT, TOKENS - 1));
        end

        // COVERAGE
        // Each channel must have requested at least once while the other's request was up, and
        // once both requests must have waited together.
        $display("channels a=%0d b=%0d overlaps a=%0d b=%0d contended=%0d most passed over=%0d",
                 taken[0], taken[1], overlaps[0], overlaps[1], contended, most_passed);
        if (overlaps[0] == 0 || overlaps[1] == 0)
            fail($sformatf("requests never overlapped: overlaps a=%0d b=%0d", overlaps[0], overlaps[1]));
        if (contended == 0)
            fail("both requests never waited together");

        finished = 1;
        if (STALL)
            $display("PASS tokens=%0d held=%0d", TOKENS, measured);
        else
            $display("PASS tokens=%0d", TOKENS);
        $finish(0);
    end
endmodule
