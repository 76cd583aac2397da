`timescale 1ns / 1ps

module dwa_reset_tb;

    logic        dwa_en;
    logic        rst_n;
    logic        p1;
    logic [8:1]  d;
    wire  [11:0] out_word;

    integer      reset_checks;
    integer      unknown_outputs;

    dwa dut (
        .in_word ({dwa_en, rst_n, p1, d}),
        .out_word(out_word)
    );

    task automatic count_unknown();
        for (int i = 0; i < 12; i++) begin
            reset_checks = reset_checks + 1;
            if ($isunknown(out_word[i])) unknown_outputs = unknown_outputs + 1;
        end
    endtask

    task automatic cycle(input logic [8:1] word);
        d = word;
        #20 p1 = 1'b1;
        #20 count_unknown();
        #20 p1 = 1'b0;
        #20 count_unknown();
    endtask

    // STIMULUS
    // Every input and register starts unknown. Only rst_n is driven first, and the other
    // inputs become known while it is still asserted. p1 is raised, never lowered, before
    // the first check, so a reset that waits for a p1 edge leaves x behind.
    initial begin
        reset_checks = 0;
        unknown_outputs = 0;

        #10 rst_n = 1'b0;
        #10 dwa_en = 1'b1;
        p1 = 1'b1;
        d = 8'd0;
        #10 count_unknown();
        #10 rst_n = 1'b1;
        #10 count_unknown();
        #10 p1 = 1'b0;
        #10 count_unknown();

        for (int count = 0; count <= 8; count++) cycle(8'hff >> (8 - count));
        cycle(8'b1010_0110);
        dwa_en = 1'b0;
        cycle(8'b0000_0111);
        cycle(8'b1111_1111);

        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
