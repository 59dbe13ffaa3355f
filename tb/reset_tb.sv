`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF_SLOT_PS = 5000;
  localparam int CHECK_PS = 2500;
  localparam int HOLD_PS = 100_000;
  localparam int RUN_PS = 2_000_000;
  localparam int REPORTED = 40;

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

  int  checks;
  int  unknowns;
  bit  checking;
  int  powerup_pd;

  // clock from the first step on
  initial begin
    #(HALF_SLOT_PS);
    clk = 1'b1;
    forever #(HALF_SLOT_PS) clk = ~clk;
  end

  task automatic look(string name, logic [3:0] value);
    checks++;
    if ($isunknown(value)) begin
      unknowns++;
      if (unknowns <= REPORTED) $display("unknown at %0t ps: %s = %b", $time, name, value);
    end
  endtask

  // every output between the clock edges, once reset has been asserted
  initial begin
    #(HALF_SLOT_PS + CHECK_PS / 2);
    forever begin
      if (checking) begin
        look("ld_a", ld_a);
        look("ld_b", ld_b);
        look("rd_a", {3'b0, rd_a});
        look("rd_b", {3'b0, rd_b});
        look("eq", {3'b0, eq});
        look("sel", sel);
        look("valid", {3'b0, valid});
      end
      #(CHECK_PS);
    end
  end

  // release at a quarter slot, with the clock high or low
  task automatic wait_phase(bit clock_high);
    #(HOLD_PS);
    while (clk !== clock_high) #(HALF_SLOT_PS);
    #(CHECK_PS / 2 + 250);
  endtask

  task automatic enter_reset();
    pd = 1'b1;
    #(CHECK_PS);
    ready = 1'b0;
  endtask

  typedef enum int {PD_FIRST, READY_FIRST, TOGETHER} order_t;

  task automatic release_in(order_t order, bit clock_high);
    $display("release %s, clock %s", order.name(), clock_high ? "high" : "low");
    enter_reset();
    wait_phase(clock_high);
    case (order)
      PD_FIRST: begin
        pd = 1'b0;
        wait_phase(clock_high);
        ready = 1'b1;
      end
      READY_FIRST: begin
        ready = 1'b1;
        wait_phase(clock_high);
        pd = 1'b0;
      end
      default: begin
        pd = 1'b0;
        ready = 1'b1;
      end
    endcase
    #(RUN_PS);
  endtask

  initial begin
    if (!$value$plusargs("powerup_pd=%d", powerup_pd)) powerup_pd = 1;

    // inputs start unknown, as at power-up, and reset is asserted one step in
    #(HALF_SLOT_PS);
    pd    = powerup_pd[0];
    ready = 1'b0;
    coef  = 3'd5;
    #(CHECK_PS / 2);
    checking = 1'b1;

    // a supply ramp with pd low leaves reset to ready alone
    if (!powerup_pd) begin
      $display("release ready, pd low from power-up");
      wait_phase(1'b0);
      ready = 1'b1;
      #(RUN_PS);
    end

    for (int phase = 0; phase < 2; phase++) begin
      release_in(PD_FIRST, phase[0]);
      release_in(READY_FIRST, phase[0]);
      release_in(TOGETHER, phase[0]);
    end

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
