`timescale 1ns / 1ps

module dwa_power_tb;

    localparam int MAX_WORDS = 65536;
    localparam int SETTLE_CYCLES = 16;
    localparam realtime PERIOD = 325.52;
    localparam realtime FIRST_RISE = 20.0;
    localparam realtime P1_HIGH = 150.0;
    localparam realtime WORD_AT = 132.0;     // comparators settle after the pl rise at 130 ns
    localparam realtime CHECK_AT = 200.0;

    logic       p1 = 1'b0;
    logic       rst_n = 1'b0;
    logic       dwa_en = 1'b1;
    logic [8:1] d = 8'd0;
    logic [3:0] code;
    logic [7:0] sel;

    logic [7:0] words [MAX_WORDS];
    string      words_file;
    string      vcd_file;
    int         count;
    int         mismatches = 0;

    dwa_top dut (.p1, .rst_n, .dwa_en, .d, .code, .sel);

    initial begin
        if (!$value$plusargs("words=%s", words_file) || !$value$plusargs("vcd=%s", vcd_file)
                || !$value$plusargs("count=%d", count)) begin
            $fatal(1, "usage: +words=FILE +count=N +vcd=FILE");
        end
        if (count <= SETTLE_CYCLES || count > MAX_WORDS) $fatal(1, "count %0d out of range", count);
        $readmemh(words_file, words, 0, count - 1);
        // Icarus answers true for $isunknown inside an if, so unknowns are found by reduction.
        if ((^words[count - 1]) === 1'bx) $fatal(1, "%s has fewer than %0d words", words_file, count);

        // reset released before the first p1 rise, as in the modulator benches
        #(FIRST_RISE / 2) rst_n = 1'b1;
        #(FIRST_RISE / 2);

        // One word a period. The record starts and ends at a p1 rise, so that it holds a whole
        // number of periods and the activity is per period of 3.072 MHz.
        for (int n = 0; n < count; n++) begin
            if (n == SETTLE_CYCLES) begin
                $dumpfile(vcd_file);
                $dumpvars(2, dut);
            end
            p1 = 1'b1;
            #(WORD_AT) d = words[n];
            #(P1_HIGH - WORD_AT) p1 = 1'b0;
            #(CHECK_AT - P1_HIGH);
            if ((^{code, sel}) === 1'bx || code != $countones(words[n]) || $countones(sel) != code) begin
                mismatches++;
            end
            #(PERIOD - CHECK_AT);
        end

        $display("words = %0d", count);
        $display("recorded_cycles = %0d", count - SETTLE_CYCLES);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
