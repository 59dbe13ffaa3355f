module sequencer #(
    parameter int unsigned WAKE_FRAMES = 9
) (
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

  logic       clock;
  logic       clock_window;
  logic       hold;
  logic [1:0] release_sync;
  logic       run;
  logic [7:0] ring;
  logic [7:0] ring_window;
  logic [7:0] ring_late;
  logic       active;
  logic [3:0] frames;
  logic       frame_start;

  // static gate: no flip-flop sees a clock edge in power-down
  assign clock        = clk & ~pd;
  assign hold         = pd | ~ready;
  assign clock_window = clk & ~hold;

  // reset asserts at once and releases on the second edge
  always_ff @(posedge clock or posedge hold)
    if (hold) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  function automatic logic [3:0] segments(input logic [2:0] code);
    case (code)
      3'd0:    return 4'b0000;
      3'd1:    return 4'b0001;
      3'd2:    return 4'b0011;
      3'd3:    return 4'b0111;
      default: return 4'b1111;
    endcase
  endfunction

  // One-hot ring over both banks: bits 3:0 load slots 0 to 3 of bank A, bits 7:4 those of
  // bank B. Every load pulse is then the same gate on one ring bit, so the eight tracking
  // windows have equal length and the tracking residue stays a gain common to every cell.
  // The first edge after release starts frame 0 on bank A.
  always_ff @(posedge clock or negedge run)
    if (!run) begin
      ring   <= 8'b1000_0000;
      active <= 1'b0;
      frames <= 4'd0;
      sel    <= 4'b0000;
      valid  <= 1'b0;
    end else begin
      ring   <= {ring[6:0], ring[7]};
      active <= 1'b1;
      if (ring[3] | ring[7]) begin
        sel    <= segments(coef);
        if (frames != 4'(WAKE_FRAMES)) frames <= frames + 4'd1;
        valid <= frames == 4'(WAKE_FRAMES);
      end
    end

  // A copy of the ring that drives the load gates alone, so every window sees one load. It
  // has a clock gate of its own, stopped while the sequencer is held, so the main clock
  // carries no more flip-flops, and it resets to zero, so all eight are the same flip-flop.
  always_ff @(posedge clock_window or negedge run)
    if (!run) ring_window <= 8'b0;
    else ring_window <= {ring[6:0], ring[7]};

  // Read the bank that is not loading, switched at the falling edge of slot 0. Every load
  // window opens from a flip-flop on the same falling edge, so the window of slot 0 cannot
  // open ahead of the read phase that it follows; the break before make is then the phase
  // drivers' own.
  always_ff @(negedge clock or negedge run)
    if (!run) begin
      rd_a        <= 1'b0;
      rd_b        <= 1'b0;
      frame_start <= 1'b0;
      ring_late   <= 8'b0;
    end else begin
      frame_start <= ring[3] | ring[7];
      ring_late   <= ring & {8{active}};
      if (ring[0] | ring[4]) begin
        rd_a <= ring[4];
        rd_b <= ring[0];
      end
    end

  // A load pulse opens with its falling-edge flip-flop and closes with its rising-edge copy,
  // so both of its edges come a clock-to-output delay after the clock edge and the window
  // lasts half a slot at the gate. Only one input of each gate changes at a time, so the
  // pulses have no glitch. eq takes its window from the falling edges, because the slot 0
  // bit is still high just after the edge that ends slot 0, and its rising edge from the clock
  // pin, ahead of the gated clock's load; frame_start is low in power-down.
  assign eq           = frame_start & clk;
  assign {ld_b, ld_a} = ring_window & ring_late;

endmodule
