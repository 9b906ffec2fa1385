// Token testbench for the pipeline block, with a four-phase producer and consumer.
`timescale 1ns / 1ps
module pipeline_tb;
    parameter integer TOKENS      = 64;
    parameter integer WAIT_STEPS  = 100000;     // bound on every handshake wait
    parameter integer RESET_STEPS = 10000;
    parameter integer DRAIN_STEPS = 10000;
    parameter [31:0]  SEED        = 32'h1ACE_B00C;
    parameter integer STALL       = 0;          // 1: the consumer stalls, then answers after random waits
    parameter integer HELD        = 0;          // tokens the block takes while the consumer stalls
    parameter integer QUIET_STEPS = 20000;      // quiet AIN and RIN that end a stall
    parameter integer PAUSE_STEPS = 1000;       // bound on a random consumer wait
    localparam real   STEP        = 0.01;       // ns

    reg         RESET_B;
    reg         RIN;
    reg         AOUT;
    reg  [31:0] DIN;
    wire        AIN;
    wire        ROUT;
    wire [31:0] DOUT;

    reg  [31:0] sent [0:TOKENS - 1];
    integer     produced = 0;
    integer     accepted = 0;                   // tokens for which AIN rose
    integer     measured = -1;                  // tokens held at the last stall
    integer     pause_seed = SEED;
    reg         watching = 1'b0;                // AIN and ROUT must stay known
    reg         finished = 1'b0;
`ifndef FUNCTIONAL
    reg [1023:0] sdf_file;
`endif

    pipeline dut (
        .RESET_B(RESET_B),
        .RIN(RIN),
        .AIN(AIN),
        .DIN(DIN),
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

    // VERDICT
    task automatic fail(input string reason);
        if (!finished) begin
            finished = 1;
            $display("FAIL %0s", reason);
            $fatal(0);
        end
    endtask

    always @(AIN or ROUT)
        if (watching && ^{AIN, ROUT} === 1'bx)
            fail($sformatf("x on AIN=%b ROUT=%b at %t", AIN, ROUT, $realtime));

    // HANDSHAKE WAITS
    task automatic wait_ain(input level, input integer token);
        integer steps;
        for (steps = 0; AIN !== level; steps = steps + 1) begin
            if (steps == WAIT_STEPS)
                fail($sformatf("stall: AIN=%b, not %b, after %0d steps at token %0d", AIN, level, steps, token));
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

    // PRODUCER
    // DIN is driven to x outside each request, so a latch that samples it late is seen at DOUT.
    task automatic produce;
        integer token;
        reg [31:0] word;
        realtime requested;
        begin
            word = SEED;
            for (token = 0; token < TOKENS; token = token + 1) begin
                word = next_word(word);
                sent[token] = word;
                produced = token + 1;
                DIN = word;
                #STEP;
                RIN = 1'b1;
                requested = $realtime;
                wait_ain(1'b1, token);
                accepted = token + 1;
`ifndef FUNCTIONAL
                if ($realtime == requested)
                    fail("AIN followed RIN in zero time in a timed run");
`endif
                #STEP;
                DIN = 32'bx;
                RIN = 1'b0;
                wait_ain(1'b0, token);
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

    // The consumer holds AOUT low until AIN and RIN have been quiet for QUIET_STEPS, so the block
    // is full. Every token for which AIN rose after the consumer's last AOUT is then held.
    task automatic stall(input integer token);
        integer steps;
        integer quiet;
        integer held;
        reg [1:0] last;
        begin
            last = {AIN, RIN};
            quiet = 0;
            for (steps = 0; quiet < QUIET_STEPS; steps = steps + 1) begin
                if (steps == WAIT_STEPS)
                    fail($sformatf("never quiet: AIN or RIN still moving after %0d steps at token %0d", steps, token));
                #STEP;
                quiet = {AIN, RIN} === last ? quiet + 1 : 0;
                last = {AIN, RIN};
            end

            held = accepted - token;
            if (accepted == TOKENS)
                fail($sformatf("every token taken while the consumer stalled at token %0d", token));
            if (held != HELD)
                fail($sformatf("held count %0d while the consumer stalled at token %0d, want %0d", held, token, HELD));
            if (ROUT !== 1'b1 || DOUT !== expected(sent[token]))
                fail($sformatf("token %0d not held: ROUT=%b DOUT=%h after the stall", token, ROUT, DOUT));
            measured = held;
        end
    endtask

    task automatic consume;
        integer token;
        integer other;
        reg [31:0] want;
        begin
            for (token = 0; token < TOKENS; token = token + 1) begin
                wait_rout(1'b1, token);
                if (^DOUT === 1'bx)
                    fail($sformatf("x on DOUT=%h at token %0d", DOUT, token));
                want = expected(sent[token]);
                if (DOUT !== want) begin
                    for (other = 0; other < produced; other = other + 1)
                        if (other != token && DOUT === expected(sent[other]))
                            fail($sformatf("out of order: token %0d arrived in place of token %0d", other, token));
                    fail($sformatf("wrong token %0d: DOUT=%h, want %h from DIN=%h", token, DOUT, want, sent[token]));
                end
                if (STALL && (token == 0 || token == TOKENS / 2))
                    stall(token);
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

        if (STALL && (HELD < 1 || TOKENS - TOKENS / 2 <= HELD))
            fail($sformatf("a stall run needs HELD of at least 1 and more than 2 * HELD tokens, not %0d and %0d",
                           HELD, TOKENS));

        RIN = 1'b0;
        AOUT = 1'b0;
        DIN = 32'bx;

        // RESET
        // With +no_reset RESET_B is never asserted, and the C-elements keep their power-up x.
        RESET_B = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
        repeat (RESET_STEPS) #STEP;
        if (^{AIN, ROUT} === 1'bx)
            fail($sformatf("x on AIN=%b ROUT=%b before the first token", AIN, ROUT));
        if ({AIN, ROUT} !== 2'b00)
            fail($sformatf("AIN=%b ROUT=%b before the first token, want 0 0", AIN, ROUT));
        RESET_B = 1'b1;
        watching = 1;
        #STEP;

        // TOKENS
        fork
            produce;
            consume;
        join

        // DRAIN
        repeat (DRAIN_STEPS) begin
            #STEP;
            if (ROUT !== 1'b0)
                fail($sformatf("extra token: ROUT=%b after token %0d", ROUT, TOKENS - 1));
        end

        finished = 1;
        if (STALL)
            $display("PASS tokens=%0d held=%0d", TOKENS, measured);
        else
            $display("PASS tokens=%0d", TOKENS);
        $finish(0);
    end
endmodule
