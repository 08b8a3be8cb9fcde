// Self-checking testbench of the CEDRO model at 1.8 V, running, held and after a vtst step.
`timescale 1fs/1fs

module cedro_tb;

  localparam real VDD = 1.8;
  localparam real STEP = 5.0e-3;               // vtst step (V)
  localparam real TOLERANCE = 1.0e-4;          // period against its equation, relative
  localparam real EXACT = 1.0e-12;             // half period against its own side's target, relative
  localparam real VINT_TOLERANCE = 1.0e-12;    // vint after a transfer (V)
  localparam real CANCEL = 1.0e-9;             // settled sample errors of A and B, relative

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

  // PARAMETERS AT 1.8 V
  function automatic real point(string name, int index);
    int slot = dut.index_of(name);
    return dut.values[slot][index];
  endfunction

  function automatic real parameter_at(string name);
    int slot = dut.index_of(name);
    return dut.counts[slot] == 3 ? dut.values[slot][1] : dut.values[slot][0];
  endfunction

  function automatic real side(string name, int b);
    string full;
    if (b != 0) full = $sformatf("%s_b", name);
    else full = $sformatf("%s_a", name);
    return parameter_at(full);
  endfunction

  // EQUATIONS
  function automatic real ramp_time(int b, real level);
    return side("tau", b) * $ln((VDD - side("v0", b)) / (VDD - level));
  endfunction

  function automatic real table_delay(real slope);
    int last = dut.counts[dut.index_of("cmp_slope")] - 1;
    real x = $ln(slope);
    real x0, x1;
    if (slope <= point("cmp_slope", 0)) return point("cmp_delay", 0);
    for (int i = 1; i <= last; i++) begin
      x0 = $ln(point("cmp_slope", i - 1));
      x1 = $ln(point("cmp_slope", i));
      if (x <= x1) return point("cmp_delay", i - 1) + (x - x0) / (x1 - x0) * (point("cmp_delay", i) - point("cmp_delay", i - 1));
    end
    return point("cmp_delay", last);
  endfunction

  // The sample at which a transfer of side b leaves vint where it was
  function automatic real target(int b, real integrator);
    return parameter_at("vref_ratio") * VDD + parameter_at("vref_shift") + (b != 0 ? -1.0 : 1.0) * parameter_at("ota_offset")
         - side("q_sum", b) - (integrator - parameter_at("vint_mid")) / parameter_at("ota_gain");
  endfunction

  function automatic real transfer_gain();
    real ratio = parameter_at("cs_ci");
    return ratio / (1.0 + (1.0 + ratio) / parameter_at("ota_gain"));
  endfunction

  function automatic real transferred(int b, real sample, real integrator);
    real after = integrator - transfer_gain() * (sample - target(b, integrator));
    if (after < 0.0) return 0.0;
    if (after > VDD) return VDD;
    return after;
  endfunction

  function automatic real side_half(int b, real level);
    return ramp_time(b, level - side("v_inj", b)) + parameter_at("t_lag") + parameter_at("t_skew");
  endfunction

  // With the loop settled the two samples sit off their targets by opposite amounts, so the sum
  // of the halves nearly equals that of the targets. The comparator delay drops out.
  function automatic real running_period(real integrator);
    return side_half(0, target(0, integrator)) + side_half(1, target(1, integrator));
  endfunction

  function automatic real held_threshold();
    return parameter_at("th_vdd") * VDD + parameter_at("th_int") * parameter_at("vint_hold") + parameter_at("cmp_offset");
  endfunction

  function automatic real held_delays(int b);
    return table_delay((VDD - held_threshold()) / side("tau", b)) + parameter_at("t_track") + parameter_at("t_skew");
  endfunction

  function automatic real held_period();
    return ramp_time(0, held_threshold()) + ramp_time(1, held_threshold()) + held_delays(0) + held_delays(1);
  endfunction

  function automatic real relative(real value, real reference);
    return (value - reference) / reference;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // PHASE SEQUENCE
  int  toggles = 0;
  int  recorded = 0;                           // half periods checked and stored
  int  transfers [2] = '{0, 0};
  bit  held_half = 1'b0;                       // hold as the model read it for the running half period
  real last_edge = 0.0;
  real last_half [2];
  real last_vint [2];
  real last_error [2];                         // sample less its own side's target (V)
  real vint_before, own_target, error, expected_half, expected_vint;
  int  finished;

  always @(clk) begin
    if (halves > 0) begin
      toggles++;
      if (toggles != halves) $fatal(1, "toggle %0d at half period %0d", toggles, halves);
      if (state_b !== ~clk) $fatal(1, "state_b is not the inverse of clk after half period %0d", halves);
      if (clk !== (halves % 2 == 0)) $fatal(1, "half period %0d ends in the wrong state", halves);
      if (magnitude($realtime * 1.0e-15 - edge_time) > 1.0e-15) $fatal(1, "edge %0d is not at its edge time", halves);
      if (magnitude(edge_time - last_edge - half_period) > 1.0e-12 * half_period)
        $fatal(1, "edge %0d does not follow its half period", halves);

      // The ramp must reach the held value, less its injection, one track switch lag before the sample.
      if (magnitude(relative(ramp_time(state_b ? 0 : 1, v_held - side("v_inj", state_b ? 0 : 1))
                             + parameter_at("t_lag") + parameter_at("t_skew"), half_period)) > 1.0e-9)
        $fatal(1, "half period %0d does not match its held value", halves);

      // The target of each side follows from vint before its transfer, and the sample's distance
      // from it from vint's step, because the loop only makes the steps of A and B cancel.
      // A held half sets vint to vint_hold as it starts, in the time step of this edge, so the
      // transfer just before hold rises is not seen and goes unchecked.
      finished = state_b ? 0 : 1;
      if (!held_half && hold !== 1'b1) begin
        expected_vint = transferred(finished, v_held, vint_before);
        if (magnitude(vint - expected_vint) > VINT_TOLERANCE)
          $fatal(1, "side %s transfer at half period %0d: vint %.9f V against %.9f V from its own target",
                 finished != 0 ? "B" : "A", halves, vint, expected_vint);
        if (vint > 0.0 && vint < VDD) begin
          own_target = target(finished, vint_before);
          error = -(vint - vint_before) / transfer_gain();
          expected_half = side_half(finished, own_target + error);
          if (magnitude(relative(half_period, expected_half)) > EXACT)
            $fatal(1, "side %s half period %0d: %.6f ns against %.6f ns from its own target %.6f mV off by %.6f mV",
                   finished != 0 ? "B" : "A", halves, half_period * 1e9, expected_half * 1e9, own_target * 1e3, error * 1e3);
          last_error[finished] = error;
          transfers[finished]++;
        end
      end

      // hold changes 1 fs after an edge, never at one, so this is the value the model read for the next half
      held_half = hold === 1'b1;
      vint_before = vint;
      last_edge = edge_time;
      last_half[finished] = half_period;
      last_vint[finished] = vint;
      recorded = halves;
    end
  end

  // The sequence waits for the checks above, never on the model's own count, to avoid a race.
  task automatic run_to(int count);
    wait (recorded >= count);
  endtask

  function automatic real period();
    return last_half[0] + last_half[1];
  endfunction

  // Settled, the two samples sit off their own targets by opposite amounts
  task automatic check_sides(string run);
    if (transfers[0] == 0 || transfers[1] == 0) $fatal(1, "%s: no transfer of side A or B checked", run);
    if (magnitude(last_error[0] + last_error[1]) > CANCEL * (magnitude(last_error[0]) + 1.0e-6))
      $fatal(1, "%s: the samples sit %.6f mV and %.6f mV off their own targets, which do not cancel",
             run, last_error[0] * 1e3, last_error[1] * 1e3);
    $display("%s: A %.6f ns, B %.6f ns, samples %.4f mV and %.4f mV off their own targets",
             run, last_half[0] * 1e9, last_half[1] * 1e9, last_error[0] * 1e3, last_error[1] * 1e3);
  endtask

  // SEQUENCE
  real settled, expected, held, shift, after;
  int  base;

  initial begin
    wait (loaded === 1'b1);
    vint_before = vint;
    if (point("supply", 1) != VDD) $fatal(1, "the parameter set must have 1.8 V as its middle supply");
    vdd = VDD;

    // running
    run_to(300);
    settled = period();
    expected = running_period((last_vint[0] + last_vint[1]) / 2.0);
    if (magnitude(relative(settled, expected)) > TOLERANCE)
      $fatal(1, "settled period %.6f ns against %.6f ns from the equation", settled * 1e9, expected * 1e9);
    $display("running: %.6f ns, equation %.6f ns", settled * 1e9, expected * 1e9);
    check_sides("running");

    // held
    @(negedge clk) #1 hold = 1'b1;
    run_to(halves + 21);
    held = period();
    if (magnitude(vint - parameter_at("vint_hold")) > 1.0e-12) $fatal(1, "vint is not vint_hold in hold");
    if (magnitude(relative(held, held_period())) > TOLERANCE)
      $fatal(1, "held period %.6f ns against %.6f ns from the equation", held * 1e9, held_period() * 1e9);
    if (magnitude(vth - held_threshold()) > 1.0e-12) $fatal(1, "vth is not the held threshold");
    if (magnitude(held - ramp_time(0, vth) - ramp_time(1, vth) - held_delays(0) - held_delays(1)) > 1.0e-12)
      $fatal(1, "the held period does not carry both comparator delays");
    $display("held: %.6f ns, equation %.6f ns", held * 1e9, held_period() * 1e9);

    // vtst step, running
    @(negedge clk) #1 hold = 1'b0;
    run_to(halves + 400);
    settled = period();
    @(negedge clk) vtst = STEP;
    base = halves + 1;
    run_to(base + 2);
    shift = period() - settled;
    if (magnitude(shift) < 0.5 * 2.0 * side("tau", 0) * parameter_at("th_tst") * STEP / (VDD - vth))
      $fatal(1, "the vtst step moved the period by only %.3f ps", shift * 1e12);
    run_to(base + 60);
    after = period() - settled;
    if (magnitude(after) > 0.1 * magnitude(shift))
      $fatal(1, "30 periods after the step %.3f ps of %.3f ps remain", after * 1e12, shift * 1e12);
    run_to(base + 400);
    expected = running_period((last_vint[0] + last_vint[1]) / 2.0);
    if (magnitude(relative(period(), expected)) > TOLERANCE)
      $fatal(1, "period after the step %.6f ns against %.6f ns from the equation", period() * 1e9, expected * 1e9);
    $display("vtst step: first period %.3f ps, after 30 periods %.4f ps", shift * 1e12, after * 1e12);
    check_sides("after the step");

    $display("PASS cedro_tb: %0d half periods, %0d transfers of A and %0d of B checked", halves, transfers[0], transfers[1]);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "cedro_tb did not finish within 1 ms");
  end

endmodule
