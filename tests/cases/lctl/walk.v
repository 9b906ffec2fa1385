// Four-phase environment on both channels of lctl_1, replaying move sequences from a vector file.
`timescale 1ns / 1ps
module walk;
    parameter STEPS = 1;
    parameter VECTORS = "vectors.txt";

    reg [5:0] vectors [0:STEPS - 1];    // RESET_B RIN AOUT, then the expected AIN ROUT LT
    reg RIN, AOUT, RESET_B;
    reg armed;                          // the protocol is watched from the first reset on
    wire AIN, ROUT, LT;
    wire [1:0] tied = 2'b10;
    integer line, errors;

    lctl_1 dut (.AIN(AIN), .AOUT(AOUT), .LT(LT), .RESET_B(RESET_B), .RIN(RIN), .ROUT(ROUT),
                .VPWR(tied[1]), .VGND(tied[0]), .VPB(tied[1]), .VNB(tied[0]));

    task fail(input [8 * 64 - 1:0] message);
        begin
            $display("FAIL line %0d at %0t: %0s (RESET_B=%b RIN=%b AOUT=%b AIN=%b ROUT=%b LT=%b)",
                     line + 1, $time, message, RESET_B, RIN, AOUT, AIN, ROUT, LT);
            errors = errors + 1;
            if (errors >= 10)
                $finish;
        end
    endtask

    // INPUT CHANNEL
    // AIN rises only while RIN is high and falls only while RIN is low.
    always @(AIN)
        if (armed && RESET_B === 1'b1 && AIN !== RIN)
            fail("AIN moved away from RIN");

    // OUTPUT CHANNEL
    // ROUT rises only while AOUT is low and falls only while AOUT is high.
    always @(ROUT)
        if (armed && RESET_B === 1'b1 && ROUT !== ~AOUT)
            fail("ROUT moved while AOUT stood at its new level");

    // LATCH
    // The latch must be closed while the stage has acknowledged its input or offers its
    // output, so LT is high only with AIN and ROUT both low.
    always @(AIN or ROUT or LT) begin
        #0.001;
        if (armed && (AIN !== 1'b0 || ROUT !== 1'b0) && LT !== 1'b0)
            fail("LT high while AIN or ROUT is not low");
    end

    // ENVIRONMENT
    // An input moves only as the four-phase protocol lets it.
    always @(RIN)
        if (armed && RESET_B === 1'b1 && RIN === AIN)
            fail("vector file moves RIN out of turn");
    always @(AOUT)
        if (armed && RESET_B === 1'b1 && AOUT !== ROUT)
            fail("vector file moves AOUT out of turn");

    initial begin
        $readmemb(VECTORS, vectors);
        errors = 0;
        armed = 1'b0;
        for (line = 0; line < STEPS; line = line + 1) begin
            if (vectors[line][5] === 1'b0)
                armed = 1'b0;
            {RESET_B, RIN, AOUT} = vectors[line][5:3];
            #10;
            if ({AIN, ROUT, LT} !== vectors[line][2:0])
                fail("outputs differ from the graph");
            if (vectors[line][5] === 1'b0)
                armed = 1'b1;
        end
        $display("%s %0d steps", errors ? "FAIL" : "PASS", STEPS);
        $finish;
    end
endmodule
