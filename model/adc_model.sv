// Real-number model of the cyclic converter around the sequencer that the macro runs.
`timescale 1ns/1ps

module adc_model (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  real       vin,     // V(INP) - V(INN)
    output wire [9:0] code,
    output wire       done
);

    // PARAMETERS
    // Each can be set at run time as a plusarg of the same name, so one build serves every corner and draw.
    real reference       = 1.0;    // VREFP - VREFN
    real sha_gain        = 1.0;    // absolute hold gain of the SHA
    real sha_offset      = 0.0;    // V, added on every hold
    real capacitor_ratio = 1.0;    // Cs / Cf of the MDAC
    real mdac_error      = 0.0;    // closed-loop gain error of the MDAC from its finite OTA gain
    real mdac_offset     = 0.0;    // V, added to every residue
    real threshold_high  = 0.25;   // cmp_hi, V
    real threshold_low   = -0.25;  // cmp_lo, V
    real threshold_last  = 0.0;    // cmp_hi on the mid tap in c10, V
    real noise           = 0.0;    // input-referred rms, V
    integer seed         = 1;

    initial begin
        void'($value$plusargs("reference=%f", reference));
        void'($value$plusargs("sha_gain=%f", sha_gain));
        void'($value$plusargs("sha_offset=%f", sha_offset));
        void'($value$plusargs("capacitor_ratio=%f", capacitor_ratio));
        void'($value$plusargs("mdac_error=%f", mdac_error));
        void'($value$plusargs("mdac_offset=%f", mdac_offset));
        void'($value$plusargs("threshold_high=%f", threshold_high));
        void'($value$plusargs("threshold_low=%f", threshold_low));
        void'($value$plusargs("threshold_last=%f", threshold_last));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("seed=%d", seed));
    end

    // SEQUENCER
    reg         high = 1'b0;
    reg         low  = 1'b0;
    wire [12:0] outputs;
    wire        sample = outputs[12];
    wire        last   = outputs[11];

    sequencer sequencer (.in({clk, rst_n, start, high, low}), .out(outputs));

    assign done = outputs[10];
    assign code = outputs[9:0];

    // GAUSSIAN NOISE
    function real uniform();
        uniform = ($itor($random(seed)) + 2147483648.0 + 0.5) / 4294967296.0;
    endfunction

    function real gaussian();
        gaussian = $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // SHA AND MDAC
    // The SHA holds V(k) through phi1 of clock k. At lat (CLK falling) the comparators decide on it, and in
    // phi2 the SHA takes either the pins or the MDAC residue 2 V(k) - d Vref, which it holds from the next
    // rising edge.
    real held  = 0.0;
    real taken = 0.0;
    real residue;
    integer digit;

    always @(negedge clk) begin
        high  <= held > (last ? threshold_last : threshold_high);
        low   <= held > threshold_low;
        digit = (held > threshold_high) + (held > threshold_low) - 1;
        residue = ((1.0 + capacitor_ratio) * held - digit * capacitor_ratio * reference) * (1.0 - mdac_error)
                  + mdac_offset;
        taken = sha_gain * (sample ? vin + noise * gaussian() : residue) + sha_offset;
    end

    always @(posedge clk)
        held <= taken;

endmodule
