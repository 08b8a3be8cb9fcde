// Run of the CEDRO model from a run file, recorded one line a half period.
`timescale 1fs/1fs

module cedro_run;

  real  vdd = 0.0;
  real  vtst = 0.0;
  logic hold = 1'b0;
  logic clk, state_b, loaded;
  real  vint, edge_time, half_period, vth, v_held;
  int   halves;

  int    record;
  int    total;
  string path;

  cedro_model model (
    .vdd(vdd), .vtst(vtst), .hold(hold), .clk(clk), .state_b(state_b), .vint(vint),
    .halves(halves), .edge_time(edge_time), .half_period(half_period), .vth(vth), .v_held(v_held),
    .loaded(loaded)
  );

  // RUN CONTROLS
  initial begin
    if (!$value$plusargs("record=%s", path)) $fatal(1, "cedro_run: no +record=FILE");
    wait (loaded === 1'b1);
    if (model.given("run_step_time") != model.given("run_step_size"))
      $fatal(1, "cedro_run: run_step_time and run_step_size go together");
    total = int'(model.setting("run_halves"));
    if (total < 1) $fatal(1, "cedro_run: run_halves must be at least 1");
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cedro_run: cannot write %s", path);
    $fdisplay(record, "index time state half_period vth v_held vint");
    vtst = model.setting("run_vtst");
    hold = model.setting("run_hold") != 0.0;
    vdd = model.setting("run_vdd");
  end

  initial begin
    wait (loaded === 1'b1);
    if (model.given("run_step_time")) begin
      #(model.setting("run_step_time") * 1.0e15);
      vtst = vtst + model.setting("run_step_size");
    end
  end

  initial begin
    wait (loaded === 1'b1);
    if (model.given("run_release_time")) begin
      #(model.setting("run_release_time") * 1.0e15);
      hold = 1'b0;
    end
  end

  // RECORD
  always @(halves) begin
    if (halves > 0) begin
      $fdisplay(record, "%0d %.17e %0d %.17e %.17e %.17e %.17e",
                halves - 1, edge_time, state_b ? 0 : 1, half_period, vth, v_held, vint);
      if (halves == total) begin
        $fclose(record);
        $finish;
      end
    end
  end

endmodule
