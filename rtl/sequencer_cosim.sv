`timescale 1ns / 1ps

// ngspice's d_cosim maps d_in[k] and d_out[k] to bit k of an ascending vector, and Icarus reads one
// top module with a single input vector and a single output vector
module sequencer_cosim (
    input  wire [0:5]  in_bits,
    output wire [0:15] out_bits
);

  reg [1023:0] sdf_file;

  sequencer cells (
      in_bits[0], in_bits[1], in_bits[2], in_bits[3], in_bits[4], in_bits[5],
      out_bits[0], out_bits[1], out_bits[2], out_bits[3], out_bits[4], out_bits[5], out_bits[6],
      out_bits[7], out_bits[8], out_bits[9], out_bits[10], out_bits[11], out_bits[12], out_bits[13],
      out_bits[14], out_bits[15]
  );

  // the corner's cell delays, named by the deck
  initial begin
    if (!$value$plusargs("sdf%s", sdf_file)) begin
      $display("FATAL: no +sdf argument");
      $finish;
    end
    $sdf_annotate(sdf_file, cells);
  end

endmodule
