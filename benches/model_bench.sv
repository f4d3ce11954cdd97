// Leywake model bench: wake-up and conversion bursts

`timescale 1ns/1ps

module leywake_model_bench;

  real   clock_start, clock_period, en_at, avdd, temp;
  int    boost_cycles, ready_cycles, trim_code;
  string trace_file, events_file;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       alive, boost, ready;
  logic [3:0] trim = 4'd0;
  real        iload = 0.0;
  real        vref, idd;

  leywake_model model (
    .en    (en),
    .boost (boost),
    .trim  (trim),
    .avdd  (avdd),
    .temp  (temp),
    .iload (iload),
    .alive (alive),
    .vref  (vref),
    .idd   (idd)
  );

  leywake_sequencer sequencer (
    .clk          (clk),
    .en           (en),
    .alive        (alive),
    .boost_cycles (boost_cycles[3:0]),
    .ready_cycles (ready_cycles[5:0]),
    .boost        (boost),
    .ready        (ready)
  );

  function automatic real setting(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "model bench: no +%s=VALUE", name);
    return value;
  endfunction

  function automatic int count(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "model bench: no +%s=N", name);
    return value;
  endfunction

  // Run the clock
  task automatic run_clock();
    #(clock_start);
    forever begin
      clk = 1'b1;
      #(clock_period / 2.0);
      clk = 1'b0;
      #(clock_period / 2.0);
    end
  endtask

  // Trace one wake-up, with EN falling at en_off if it is given
  // The sequencer's outputs are unknown until its first clock edge, so the trace starts there.
  task automatic trace();
    real stop_at, step, en_off;
    int handle;
    stop_at = setting("stop_at");
    step = setting("trace_step");
    handle = $fopen(trace_file, "w");
    if (handle == 0) $fatal(1, "model bench: cannot write %s", trace_file);
    $fdisplay(handle, "time v(en) v(clk) v(alive) v(boost) v(ready) v(vref) i(avdd)");
    fork
      #(en_at) en = 1'b1;
    join_none
    if ($value$plusargs("en_off=%f", en_off))
      fork
        #(en_off) en = 1'b0;
      join_none
    #(clock_start);
    while ($realtime < stop_at) begin
      #(step);
      if ((^{en, clk, alive, boost, ready}) === 1'bx)
        $fatal(1, "model bench: an unknown logic level at %.1f ns", $realtime);
      $fdisplay(handle, "%.6e %0d %0d %0d %0d %0d %.9e %.6e", $realtime * 1e-9, en, clk, alive, boost, ready, vref, idd);
    end
    $fclose(handle);
    $display("model bench: wake-up traced to %s", trace_file);
  endtask

  // Run the conversion bursts, each from a wake-up out of the dead state
  // An event is "burst kind offset charge": kind 0 draws the charge from VREF, kind 1 samples VREF.
  // The offset counts from READY.
  task automatic bursts();
    string samples_file;
    real idle, sleep, pulse, offset, charge, start, wait_ns;
    int total, events, samples, burst, kind, number, fields;
    if (!$value$plusargs("samples=%s", samples_file)) $fatal(1, "model bench: no +samples=FILE");
    total = count("bursts");
    idle = setting("idle");
    sleep = setting("sleep");
    pulse = setting("pulse");
    events = $fopen(events_file, "r");
    if (events == 0) $fatal(1, "model bench: cannot read %s", events_file);
    samples = $fopen(samples_file, "w");
    if (samples == 0) $fatal(1, "model bench: cannot write %s", samples_file);

    number = 0;
    fields = $fscanf(events, "%d %d %f %f", burst, kind, offset, charge);
    for (int current = 0; current < total; current++) begin
      #(en_at) en = 1'b1;
      @(posedge ready);
      start = $realtime;
      while (fields == 4 && burst == current) begin
        number++;
        wait_ns = start + offset * 1e9 - $realtime;
        if (wait_ns < 0.0)
          $fatal(1, "model bench: event %0d of %s comes before the one ahead of it ends", number, events_file);
        #(wait_ns);
        if (!ready) $fatal(1, "model bench: READY fell during burst %0d", current);
        if (kind == 0) begin
          iload = charge / (pulse * 1e-9);
          #(pulse);
          iload = 0.0;
        end else if (kind == 1)
          $fdisplay(samples, "%0d decision %.9e %.9e", current, offset, vref);
        else
          $fatal(1, "model bench: event %0d of %s has kind %0d", number, events_file, kind);
        fields = $fscanf(events, "%d %d %f %f", burst, kind, offset, charge);
      end
      #(idle);
      $fdisplay(samples, "%0d static %.9e %.9e", current, ($realtime - start) * 1e-9, vref);
      en = 1'b0;
      #(sleep);
    end
    if (fields > 0 || !$feof(events))
      $fatal(1, "model bench: %s has events past burst %0d or a line that is not 'burst kind offset charge'",
             events_file, total - 1);
    $fclose(samples);
    $display("model bench: %0d events of %0d bursts run", number, total);
  endtask

  // Read the settings, then run a trace or the bursts
  initial begin
    clock_start  = setting("clock_start");
    clock_period = setting("clock_period");
    en_at        = setting("en_at");
    avdd         = setting("avdd");
    temp         = setting("temp");
    boost_cycles = count("boost_cycles");
    ready_cycles = count("ready_cycles");
    trim_code    = count("trim");
    if (clock_period <= 0.0 || boost_cycles < 0 || boost_cycles > 15 || ready_cycles < 0 || ready_cycles > 63 ||
        trim_code < 0 || trim_code > 15)
      $fatal(1, "model bench: a clock period, count or trim code out of range");
    trim = trim_code[3:0];

    fork
      run_clock();
    join_none
    if ($value$plusargs("trace=%s", trace_file))
      trace();
    else if ($value$plusargs("events=%s", events_file))
      bursts();
    else
      $fatal(1, "model bench: neither +trace=FILE nor +events=FILE");
    $finish;
  end

endmodule
