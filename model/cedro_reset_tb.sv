// Power-up test of the CEDRO model, which fails on an unknown output.
`timescale 1fs/1fs

module cedro_reset_tb;

  real  vdd = 0.0;
  real  vtst = 0.0;
  logic hold = 1'b0;
  logic clk, state_b, loaded;
  real  vint, edge_time, half_period, vth, v_held;
  int   halves;

  cedro_model dut (
    .vdd(vdd), .vtst(vtst), .hold(hold), .clk(clk), .state_b(state_b), .vint(vint),
    .halves(halves), .edge_time(edge_time), .half_period(half_period), .vth(vth), .v_held(v_held),
    .loaded(loaded)
  );

  task automatic check_known(string when);
    if ($isunknown(clk) || $isunknown(state_b) || $isunknown(loaded))
      $fatal(1, "unknown output %s: clk %b state_b %b loaded %b", when, clk, state_b, loaded);
    if (state_b !== ~clk) $fatal(1, "state_b is not the inverse of clk %s", when);
    if (vint != vint) $fatal(1, "vint is not a number %s", when);
  endtask

  initial begin
    #1;
    check_known("one step after power-up");
    if (clk !== 1'b1) $fatal(1, "the model does not power up in state A");

    #10 vdd = 1.8;
    @(clk);
    check_known("at the first edge");
    #1;
    check_known("one step after the first edge");
    if (state_b !== 1'b1 || halves != 1) $fatal(1, "the first edge does not enter state B");

    $display("PASS cedro_reset_tb: first edge at %.3f ns", edge_time * 1e9);
    $finish;
  end

  initial begin
    #1us;
    $fatal(1, "no edge within 1 us of power-up");
  end

endmodule
