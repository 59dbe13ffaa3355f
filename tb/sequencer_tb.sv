`timescale 1ps / 1ps

module sequencer_tb;

  localparam int STEP_PS = 2500;
  localparam int SETTLE_PS = 1000;
  localparam int REPORTED = 40;

  // inputs start unknown and take their first values one step in, so that the
  // asynchronous reset sees an edge rather than a level set at time zero
  logic       clk;
  logic       pd;
  logic       ready;
  logic [2:0] coef;
  logic [3:0] ld_a, ld_b, sel;
  logic       rd_a, rd_b, eq, valid;

`ifdef CELLS
  sequencer_cells dut (.*);
`else
  sequencer dut (.*);
`endif

  int     vectors;
  int     line_number;
  int     checks;
  int     failures;
  int     fields;
  int     step;
  int     last_step;
  int     end_count;
  string  line;
  string  path;
  logic       clk_next, pd_next, ready_next;
  int         coef_next;
  logic [3:0] ld_a_expected, ld_b_expected, sel_expected;
  logic       rd_a_expected, rd_b_expected, eq_expected, valid_expected;

  task automatic compare(string name, logic [3:0] got, logic [3:0] wanted, int width);
    logic [3:0] mask = (4'b1 << width) - 4'b1;
    checks++;
    if ((got & mask) !== (wanted & mask)) begin
      failures++;
      if (failures <= REPORTED)
        $display("fail at %0t ps (step %0d) %s: expected %b, got %b", $time, step, name,
                 wanted & mask, got & mask);
    end
  endtask

  task automatic broken(string reason);
    $display("vector file %s line %0d: %s", path, line_number, reason);
    $fatal(1, "testbench stopped");
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file given");
    vectors = $fopen(path, "r");
    if (vectors == 0) $fatal(1, "cannot open %s", path);

    last_step = -1;
    end_count = -1;
    while (!$feof(vectors) && end_count < 0) begin
      line = "";
      if ($fgets(line, vectors) == 0) break;
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;

      if (line.substr(0, 2) == "end") begin
        if ($sscanf(line, "end %d", end_count) != 1) broken("unreadable end line");
        continue;
      end

      fields = $sscanf(line, "%d %b %b %b %d %b %b %b %b %b %b %b", step, clk_next, pd_next,
                       ready_next, coef_next, ld_a_expected, ld_b_expected, rd_a_expected,
                       rd_b_expected, eq_expected, sel_expected, valid_expected);
      if (fields != 12) broken($sformatf("%0d fields read of 12", fields));
      if (step != last_step + 1) broken($sformatf("step %0d follows step %0d", step, last_step));
      last_step = step;

      // inputs at the step, outputs checked once they have settled
      #(longint'(step + 1) * STEP_PS - $time);
      clk   = clk_next;
      pd    = pd_next;
      ready = ready_next;
      coef  = coef_next[2:0];
      #(SETTLE_PS);

      compare("ld_a", ld_a, ld_a_expected, 4);
      compare("ld_b", ld_b, ld_b_expected, 4);
      compare("rd_a", rd_a, rd_a_expected, 1);
      compare("rd_b", rd_b, rd_b_expected, 1);
      compare("eq", eq, eq_expected, 1);
      compare("sel", sel, sel_expected, 4);
      compare("valid", valid, valid_expected, 1);
    end
    $fclose(vectors);

    if (end_count < 0) broken("no end line");
    if (end_count != last_step + 1) broken($sformatf("%0d steps read of %0d", last_step + 1, end_count));
    $display("steps = %0d", last_step + 1);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
