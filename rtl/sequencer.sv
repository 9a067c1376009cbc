// Conversion sequencer of the cyclic converter, with the addition of its redundant digits.
`timescale 1ns/1ps

module sequencer (
    input  wire [4:0]  in,   // clk, rst_n, start, h, l
    output wire [12:0] out   // sample, last, done, code[9:0]
);

    wire clk   = in[4];
    wire rst_n = in[3];
    wire start = in[2];
    wire h     = in[1];
    wire l     = in[0];

    reg        running;
    reg [3:0]  cycle;
    reg        sample;
    reg        last;
    reg        done;
    reg [9:0]  code;
    reg signed [11:0] sum;

    // DIGIT OF THE CYCLE THAT ENDS
    wire signed [11:0] digit  = $signed({10'd0, h}) + $signed({10'd0, l}) - 12'sd1;
    wire signed [11:0] weight = digit <<< (4'd9 - cycle);
    wire signed [11:0] total  = 12'sd511 + sum + $signed({11'd0, h});

    wire [3:0] next     = (cycle == 4'd11) ? 4'd0 : cycle + 4'd1;
    wire       proceed = running && !(cycle == 4'd11 && !start);

    // The SHA tracks the pins in every clock whose residue is not used (c10, c11, c0 and idle). After an
    // overload it then recovers from a rail over two clocks before the sample of c0.
    wire       track   = next == 4'd0 || next >= 4'd10;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycle   <= 4'd0;
            sample  <= 1'b1;
            last    <= 1'b0;
            done    <= 1'b0;
            code    <= 10'd0;
            sum     <= 12'sd0;
        end else if (!running) begin
            running <= start;
            cycle   <= 4'd0;
            sample  <= 1'b1;
            last    <= 1'b0;
            done    <= 1'b0;
            sum     <= 12'sd0;
        end else begin
            running <= proceed;
            cycle   <= next;
            sample  <= track;
            last    <= next == 4'd10;
            done    <= next == 4'd11;
            if (cycle >= 4'd1 && cycle <= 4'd9)
                sum <= sum + weight;
            if (cycle == 4'd10)
                code <= total[9:0];
            if (next == 4'd0)
                sum <= 12'sd0;
        end
    end

    assign out = {sample, last, done, code};

endmodule
