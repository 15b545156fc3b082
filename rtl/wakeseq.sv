// ============================================================================
// wakeseq.sv : wake-up sequencer for the all-pass core
// ============================================================================

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// EN enters the gate's AND directly, so that in power-down only the AND's
// CLK input moves, and the latch closes the gate while CLK is low once READY
// is high. EN rising while CLK is high passes the rest of that pulse, which
// only the first synchroniser flop can count, because every other flop is
// still in reset. EN falling can end a pulse early but never start one.
module wakeseq_clock_gate (
  input  logic clk,
  input  logic en,
  input  logic ready,
  output logic gated_clk
);

  logic open;

`ifdef SYNTHESIS
  // Cells by hand, with CLK on C, the NMOS next to VSS, so that no node
  // inside the AND moves with CLK
  sg13g2_dllrq_1 u_latch (.Q(open), .D(~ready), .GATE_N(gated_clk), .RESET_B(en));
  sg13g2_and3_1  u_and   (.X(gated_clk), .A(open), .B(en), .C(clk));
`else
  always_latch
    if (!en)
      open = 1'b0;
    else if (!gated_clk)
      open = ~ready;

  assign gated_clk = clk & en & open;
`endif

endmodule

// ----------------------------------------------------------------------------
// Sequencer
// ----------------------------------------------------------------------------
module wakeseq (
  input  logic clk,
  input  logic en,
  output logic en_core,
  output logic cap_on,
  output logic out_on,
  output logic ready
);

  logic       gated_clk;
  logic       sync_first;
  logic [2:0] low_count;
  logic [2:0] stage;

  wakeseq_clock_gate u_gate (
    .clk       (clk),
    .en        (en),
    .ready     (stage[2]),
    .gated_clk (gated_clk)
  );

  // EN synchroniser
  always_ff @(posedge gated_clk or negedge en)
    if (!en) begin
      sync_first <= 1'b0;
      en_core    <= 1'b0;
    end else begin
      // EN rather than a tie-high cell, one cell fewer
      sync_first <= en;
      en_core    <= sync_first;
    end

  // Settling counter
  // The count runs as three low bits plus a thermometer of steps of eight
  // (stage 0, 1, 2 for 8, 16, 24). cap_on and ready then come straight from
  // flip-flops and cannot glitch, which a binary decode would at 15 to 16.
  // en_core holds the counter in reset, so it needs no count enable, and EN
  // falling still clears it at once through en_core.
  always_ff @(posedge gated_clk or negedge en_core)
    if (!en_core) begin
      low_count <= 3'd0;
      stage     <= 3'b000;
    end else begin
      low_count <= low_count + 3'd1;
      if (&low_count)
        stage <= {stage[1:0], 1'b1};
    end

  // Outputs
  assign cap_on = stage[0];
  assign ready  = stage[2];

`ifdef SYNTHESIS
  // out_on gets a driver of its own. Without port buffers it would only
  // repeat ready, and the routed SPICE netlist then leaves it unconnected.
  sg13g2_inv_1 u_out_on (.Y(out_on), .A(~stage[2]));
`else
  assign out_on = stage[2];
`endif

endmodule
