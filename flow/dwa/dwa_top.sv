// Flow top of the DWA logic, with the clock on a port of its own.

module dwa_top (
    input  logic       p1,
    input  logic       rst_n,
    input  logic       dwa_en,
    input  logic [8:1] d,
    output logic [3:0] code,
    output logic [7:0] sel
);

    dwa core (
        .in_word ({dwa_en, rst_n, p1, d}),
        .out_word({code, sel})
    );

endmodule
