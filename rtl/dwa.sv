// Data-weighted averaging of the eight DAC units, registered on the fall of p1.

module dwa (
    input  logic [10:0] in_word,   // {dwa_en, rst_n, p1, d[8:1]}
    output logic [11:0] out_word   // {code[3:0], sel[7:0]}
);

    logic       dwa_en;
    logic       rst_n;
    logic       p1;
    logic [8:1] d;
    logic [3:0] count;
    logic [7:0] thermometer;
    logic [7:0] rotated;
    logic [2:0] pointer;
    logic [3:0] code_q;
    logic [7:0] sel_q;

    assign {dwa_en, rst_n, p1, d} = in_word;

    // Every output comes straight from a register. d_cosim drops the input events still
    // queued in a step once an output change truncates that step, so a combinational
    // path from d would lose the comparator bits that arrive a little later.
    assign out_word = {code_q, sel_q};

    // COUNT
    // The ones are counted rather than decoded, so a bubble in the comparator word still
    // gives the number of units that the DAC must see at vrefp.
    always_comb begin
        count = 4'd0;
        for (int i = 1; i <= 8; i++) begin
            count = count + {3'd0, d[i]};
        end
    end

    // ROTATION
    assign thermometer = ~(8'hff << count);
    assign rotated = (thermometer << pointer) | (thermometer >> (4'd8 - {1'b0, pointer}));

    // REGISTERS
    // Code 8 adds nothing modulo 8, so only the low three bits move the pointer.
    always_ff @(negedge p1 or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 3'd0;
            code_q <= 4'd0;
            sel_q <= 8'd0;
        end else begin
            code_q <= count;
            sel_q <= rotated;
            pointer <= dwa_en ? pointer + count[2:0] : 3'd0;
        end
    end

endmodule
