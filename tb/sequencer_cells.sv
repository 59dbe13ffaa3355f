// the synthesised netlist has one port a bit, in the order of the RTL's port list
module sequencer_cells (
    input  logic       clk,
    input  logic       pd,
    input  logic       ready,
    input  logic [2:0] coef,
    output logic [3:0] ld_a,
    output logic [3:0] ld_b,
    output logic       rd_a,
    output logic       rd_b,
    output logic       eq,
    output logic [3:0] sel,
    output logic       valid
);

  sequencer cells (clk, pd, ready, coef[0], coef[1], coef[2], ld_a[0], ld_a[1], ld_a[2], ld_a[3],
                   ld_b[0], ld_b[1], ld_b[2], ld_b[3], rd_a, rd_b, eq, sel[0], sel[1], sel[2],
                   sel[3], valid);

endmodule
