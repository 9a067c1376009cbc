// Self-checking bench of the sequencer, converting through the real-number model with its ideal parameters.
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD = 1000.0 / 3.0;

    reg        clk   = 1'b0;
    reg        rst_n = 1'b0;
    reg        start = 1'b0;
    real       vin   = 0.0;
    wire [9:0] code;
    wire       done;
    integer    failures = 0;
    integer    strobes  = 0;

    adc_model model (.clk(clk), .rst_n(rst_n), .start(start), .vin(vin), .code(code), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge done)
        strobes = strobes + 1;

    // IDEAL CODE
    function integer ideal(input real level);
        real scaled;
        begin
            scaled = 512.0 * (1.0 + level);
            if (scaled < 0.0)
                ideal = 0;
            else if (scaled > 1023.0)
                ideal = 1023;
            else
                ideal = $rtoi(scaled);
        end
    endfunction

    // Middle of a code, so that the ideal model gives exactly it.
    function real centre(input integer value);
        centre = (value + 0.5) / 512.0 - 1.0;
    endfunction

    task fail(input [8*48-1:0] what, input integer found, input integer wanted);
        begin
            failures = failures + 1;
            $display("FAIL %0s: %0d, expected %0d, at %0t", what, found, wanted, $time);
        end
    endtask

    // The input is applied before c0 samples it and read while DONE is high in c11.
    task convert(input real level);
        integer counted;
        begin
            vin = level;
            counted = strobes;
            wait (strobes == counted + 1);
            #(PERIOD / 4);
            if (done !== 1'b1)
                fail("DONE low after its rising edge", done, 1);
            if (code !== ideal(level))
                fail("code", code, ideal(level));
            @(negedge done);
        end
    endtask

    integer index;
    integer held;

    initial begin
        // RESET AND FIRST CONVERSIONS
        #(3.25 * PERIOD);
        rst_n = 1'b1;
        #(2 * PERIOD);
        if (done !== 1'b0)
            fail("DONE before any conversion", done, 0);
        start = 1'b1;

        // CODES ACROSS THE RANGE
        for (index = 0; index < 1024; index = index + 73)
            convert(centre(index));
        convert(centre(1023));
        convert(centre(0));
        convert(1.3);
        convert(-1.3);
        convert(centre(700));

        // TWO EQUAL CODES IN A ROW
        held = strobes;
        convert(centre(300));
        convert(centre(300));
        if (strobes != held + 2)
            fail("DONE strobes for two equal codes", strobes - held, 2);

        // START HELD LOW AND RAISED AGAIN
        vin = centre(900);
        @(posedge done);
        start = 1'b0;
        @(negedge done);
        held = strobes;
        vin = centre(100);
        #(40 * PERIOD);
        if (strobes != held)
            fail("DONE strobes with START low", strobes - held, 0);
        if (code !== 10'd900)
            fail("code held with START low", code, 900);
        start = 1'b1;
        convert(centre(100));
        convert(centre(101));

        // RESET IN THE MIDDLE OF A CONVERSION
        vin = centre(555);
        @(negedge done);
        #(5.5 * PERIOD);
        rst_n = 1'b0;
        #(PERIOD);
        if (done !== 1'b0)
            fail("DONE in reset", done, 0);
        if (code !== 10'd0)
            fail("code in reset", code, 0);
        #(2.25 * PERIOD);
        rst_n = 1'b1;
        convert(centre(555));
        convert(centre(444));

        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that hangs counts as a failure.
    initial begin
        #(400 * 12 * PERIOD);
        $display("FAIL time-out at %0t", $time);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
