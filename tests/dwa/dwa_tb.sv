`timescale 1ns / 1ps

module dwa_tb;

    localparam int RANDOM_CYCLES = 4000;
    localparam int REPORT_LIMIT = 10;

    logic        dwa_en;
    logic        rst_n;
    logic        p1;
    logic [8:1]  d;
    logic [11:0] out_word;

    int          expected_pointer;   // reference state, units 0..7
    logic [3:0]  expected_code;
    logic [7:0]  expected_sel;
    int          checks;
    int          failures;
    logic [31:0] random_state;

    dwa dut (
        .in_word ({dwa_en, rst_n, p1, d}),
        .out_word(out_word)
    );

    // REFERENCE
    // Unit by unit walk from the pointer, kept apart from the shift-based rotation in the RTL.
    function automatic logic [7:0] walk(input int pointer, input int count);
        logic [7:0] result;
        result = 8'd0;
        for (int j = 0; j < count; j++) begin
            result[(pointer + j) % 8] = 1'b1;
        end
        return result;
    endfunction

    function automatic int ones(input logic [8:1] word);
        int count;
        count = 0;
        for (int i = 1; i <= 8; i++) begin
            if (word[i]) count++;
        end
        return count;
    endfunction

    function automatic logic [8:1] thermometer(input int count);
        logic [8:1] word;
        word = 8'd0;
        for (int i = 1; i <= count; i++) word[i] = 1'b1;
        return word;
    endfunction

    function automatic logic [31:0] next_random();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return random_state;
    endfunction

    // Reference registers at the fall of p1, with the word and dwa_en seen there.
    task automatic reference_clock();
        int count;
        count = ones(d);
        expected_code = 4'(count);
        expected_sel = walk(expected_pointer, count);
        expected_pointer = dwa_en ? (expected_pointer + count) % 8 : 0;
    endtask

    task automatic reference_reset();
        expected_pointer = 0;
        expected_code = 4'd0;
        expected_sel = 8'd0;
    endtask

    // CHECKS
    task automatic check(input string label);
        checks++;
        if (out_word !== {expected_code, expected_sel}) begin
            failures++;
            if (failures <= REPORT_LIMIT) begin
                $display("mismatch (%s) at %0t: d %b pointer %0d code %0d sel %b, expected code %0d sel %b",
                         label, $time, d, expected_pointer, out_word[11:8], out_word[7:0],
                         expected_code, expected_sel);
            end
        end
    endtask

    // The comparator bits arrive one by one, 200 ps apart, as the latches resolve.
    task automatic staggered(input logic [8:1] word);
        for (int i = 1; i <= 8; i++) begin
            #0.2 d[i] = word[i];
        end
    endtask

    // One conversion period in ns from the rise of p1. The word arrives after the strobe at
    // 130, the registers take it at the fall of p1 at 150, and the outputs must then hold
    // through p2 even when d moves again.
    task automatic cycle(input logic [8:1] word);
        p1 = 1'b1;
        #20 check("p1 high");
        #110 staggered(word);
        #8.4 check("word settled, p1 high");
        #10 p1 = 1'b0;
        reference_clock();
        #5 check("after p1 fall");
        d = ~word;
        #100 check("d moved in p2");
        #70.52;
    endtask

    task automatic reset();
        #10 rst_n = 1'b0;
        reference_reset();
        #10 check("in reset");
        #10 rst_n = 1'b1;
        #10;
    endtask

    // STIMULUS
    initial begin
        checks = 0;
        failures = 0;
        random_state = 32'h2545f491;
        dwa_en = 1'b1;
        rst_n = 1'b1;
        p1 = 1'b0;
        d = 8'd0;
        reference_reset();
        reset();

        // every code from every pointer, so every wrap is reached
        for (int start = 0; start < 8; start++) begin
            for (int count = 0; count <= 8; count++) begin
                reset();
                cycle(thermometer(start));
                cycle(thermometer(count));
                cycle(thermometer(0));
                cycle(thermometer(0));
            end
        end

        // long run of one code
        reset();
        for (int n = 0; n < 24; n++) cycle(thermometer(3));
        for (int n = 0; n < 16; n++) cycle(thermometer(8));
        for (int n = 0; n < 16; n++) cycle(thermometer(7));

        // DWA disabled and enabled again
        reset();
        cycle(thermometer(5));
        dwa_en = 1'b0;
        for (int count = 0; count <= 8; count++) cycle(thermometer(count));
        dwa_en = 1'b1;
        for (int count = 8; count >= 0; count--) cycle(thermometer(count));

        // dwa_en toggled while p1 is high, taken at the next fall
        cycle(thermometer(3));
        p1 = 1'b1;
        d = thermometer(6);
        #50 dwa_en = 1'b0;
        #100 p1 = 1'b0;
        reference_clock();
        #5 check("dwa_en low at fall");
        dwa_en = 1'b1;
        #170.52;
        cycle(thermometer(2));
        cycle(thermometer(4));

        // reset while p1 is high, then p1 falls inside the reset
        cycle(thermometer(6));
        p1 = 1'b1;
        d = thermometer(2);
        #20 rst_n = 1'b0;
        reference_reset();
        #10 check("reset with p1 high");
        #10 p1 = 1'b0;
        #10 check("p1 falls in reset");
        rst_n = 1'b1;
        #10 check("reset released");
        #265.52;
        cycle(thermometer(5));
        cycle(thermometer(5));

        // reset while p1 is low
        #10 rst_n = 1'b0;
        reference_reset();
        #10 check("reset with p1 low");
        rst_n = 1'b1;
        cycle(thermometer(7));

        // random words, bubbles included
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            logic [31:0] draw;
            draw = next_random();
            if (draw[15:8] == 8'd0) begin
                reset();
            end
            dwa_en = (draw[23:20] != 4'd0);
            if (draw[26]) cycle(draw[7:0]);
            else cycle(thermometer(int'(draw[31:28]) % 9));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
