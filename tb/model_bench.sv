// Bench that converts a list of inputs through the real-number model and writes one code a line.
`timescale 1ns/1ps

module model_bench;

    localparam real PERIOD = 1000.0 / 3.0;

    reg        clk   = 1'b0;
    reg        rst_n = 1'b0;
    reg        start = 1'b0;
    real       vin   = 0.0;
    wire [9:0] code;
    wire       done;

    adc_model model (.clk(clk), .rst_n(rst_n), .start(start), .vin(vin), .code(code), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    // INPUTS AND CODES
    // Each input is applied when DONE falls, at the start of c0, and its code is read at the next DONE.
    integer inputs, codes, count;
    real    level;
    reg [8*256-1:0] input_path, code_path;

    initial begin
        if (!$value$plusargs("inputs=%s", input_path) || !$value$plusargs("codes=%s", code_path)) begin
            $display("model_bench: give +inputs=FILE and +codes=FILE");
            $finish;
        end
        inputs = $fopen(input_path, "r");
        codes = $fopen(code_path, "w");
        if (inputs == 0 || codes == 0) begin
            $display("model_bench: cannot open %0s or %0s", input_path, code_path);
            $finish;
        end
        count = 0;
        #(3.25 * PERIOD);
        rst_n = 1'b1;
        if ($fscanf(inputs, "%f", level) == 1) begin
            vin = level;
            start = 1'b1;
            while (1) begin
                @(posedge done);
                #(PERIOD / 4);
                $fdisplay(codes, "%0d", code);
                count = count + 1;
                if ($fscanf(inputs, "%f", level) != 1)
                    break;
                @(negedge done);
                vin = level;
            end
        end
        $fclose(codes);
        $display("conversions = %0d", count);
        $finish;
    end

endmodule
