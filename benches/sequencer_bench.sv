// Leywake sequencer around the model
`timescale 1ns/1ps

module sequencer_bench;

  // bench settings of the running case
  real        period = 100.0;
  real        alive_lag = 0.0;
  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       en = 1'b0;
  logic [3:0] boost_cycles = 4'd8;
  logic [5:0] ready_cycles = 6'd30;
  real        avdd = 3.3;
  real        temp = 27.0;
  real        iload = 0.0;

  logic alive_model;
  logic alive = 1'b0;
  logic boost;
  logic ready;
  real  vref;
  real  idd;

  string case_name = "";
  int    failures = 0;
  int    checks = 0;

  leywake_sequencer sequencer (
    .clk          (clk),
    .en           (en),
    .alive        (alive),
    .boost_cycles (boost_cycles),
    .ready_cycles (ready_cycles),
    .boost        (boost),
    .ready        (ready)
  );

  leywake_model reference (
    .en    (en),
    .boost (boost),
    .trim  (4'b1000),
    .avdd  (avdd),
    .temp  (temp),
    .iload (iload),
    .alive (alive_model),
    .vref  (vref),
    .idd   (idd)
  );

  // run the clock while clk_run is high
  always begin
    if (clk_run) #(period / 2.0) clk = ~clk;
    else @(clk_run);
  end

  // delay alive's rise by alive_lag, pass its fall at once
  always @(posedge alive_model) begin
    #(alive_lag);
    if (alive_model) alive = 1'b1;
  end
  always @(negedge alive_model) alive = 1'b0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("sequencer: FAIL %s: %s at %0t", case_name, what, $time);
    end
  endtask

  // times of EN rising and of the later of EN and alive rising
  realtime wake_at = 0;
  always @(posedge en) wake_at = $realtime;
  realtime release_at = 0;
  always @(posedge en or posedge alive) if (en && alive) release_at = $realtime;

  // BOOST rises within three cycles of the release and lasts its count
  realtime boost_rose = 0;
  int      boost_pulses = 0;
  always @(posedge boost) begin
    boost_rose = $realtime;
    boost_pulses++;
    check(boost_cycles != 0, "BOOST rose with a count of 0");
    check($realtime - release_at <= 3.0 * period + 1.0, "BOOST rose later than three cycles after the release");
  end
  always @(negedge boost) begin
    if (en && alive)
      check($realtime - boost_rose > boost_cycles * period - 1.0 && $realtime - boost_rose < boost_cycles * period + 1.0,
            $sformatf("BOOST lasted %0.1f ns for %0d cycles", $realtime - boost_rose, boost_cycles));
  end

  // EN falling clears both outputs at once, with or without a clock
  always @(negedge en) begin
    #0.01;
    check(!boost && !ready, "EN fell and an output stayed high");
  end

  // READY comes at the largest of the counts
  realtime ready_rose = 0;
  int      ready_rises = 0;
  always @(posedge ready) begin
    int ready_at;
    ready_at = ready_cycles;
    if (boost_cycles + 2 > ready_at) ready_at = boost_cycles + 2;
    if (48 > ready_at) ready_at = 48;
    ready_rose = $realtime;
    ready_rises++;
    check(!boost, "READY rose while BOOST was high");
    check($realtime - release_at > ready_at * period, $sformatf("READY rose before %0d cycles", ready_at));
    check($realtime - release_at < (ready_at + 4) * period, $sformatf("READY rose later than %0d cycles", ready_at + 4));
  end
  // keep VREF's history while EN is high
  realtime history_time[$];
  real     history_vref[$];
  always #5 if (en) begin
    history_time.push_back($realtime);
    history_vref.push_back(vref);
  end

  // settle a powered-down state with the clock running
  task automatic power_down(input real hold_ns);
    en = 1'b0;
    #(hold_ns);
    boost_pulses = 0;
    ready_rises = 0;
    history_time.delete();
    history_vref.delete();
  endtask

  // wake, wait for READY and a settled VREF, judge READY against VREF's last entry into 1 mV of final
  task automatic wake_and_judge(input real run_ns);
    real     final_vref;
    realtime settled;
    en = 1'b1;
    #(run_ns);
    final_vref = vref;
    settled = wake_at;
    foreach (history_time[index])
      if (history_vref[index] - final_vref > 1e-3 || final_vref - history_vref[index] > 1e-3)
        settled = history_time[index];
    check(ready_rises == 1, $sformatf("READY rose %0d times", ready_rises));
    check(boost_pulses == (boost_cycles != 0), $sformatf("%0d BOOST pulses", boost_pulses));
    if (ready_rises > 0) begin
      check(ready_rose > settled, "READY rose before VREF was within 1 mV of final");
      $display("sequencer: %s, VREF within 1 mV at %0.2f us and READY at %0.2f us after EN", case_name,
               (settled - wake_at) / 1000.0, (ready_rose - wake_at) / 1000.0);
    end
  endtask

  // one ordinary case: counts, clock period, alive's delay
  task automatic ordinary(input string name, input int boost_count, input int ready_count,
                          input real clock_ns, input real lag_ns);
    case_name = name;
    power_down(5000.0);
    boost_cycles = boost_count[3:0];
    ready_cycles = ready_count[5:0];
    period = clock_ns;
    alive_lag = lag_ns;
    #(4.0 * clock_ns);
    wake_and_judge(70.0 * clock_ns + lag_ns + 20000.0);
    alive_lag = 0.0;
  endtask

  // The cases above the slowest CLK run at 10 MHz, the fastest CLK allowed.
  initial begin
    $timeformat(-9, 1, " ns", 0);
    clk_run = 1'b1;

    ordinary("default counts", 8, 30, 100.0, 0.0);
    ordinary("counts at 0", 0, 0, 100.0, 0.0);
    ordinary("counts at maximum", 15, 63, 100.0, 0.0);
    ordinary("READY_CYCLES below BOOST_CYCLES", 15, 5, 100.0, 0.0);
    ordinary("alive late", 8, 30, 100.0, 3000.0);
    ordinary("slowest CLK", 8, 30, 1000.0, 0.0);
    ordinary("slowest CLK, counts at maximum", 15, 63, 1000.0, 0.0);

    // EN falls during the boost, then wakes again
    case_name = "EN falling during the boost";
    power_down(5000.0);
    boost_cycles = 4'd8;
    ready_cycles = 6'd30;
    period = 100.0;
    en = 1'b1;
    @(posedge boost);
    #(3.0 * period);
    power_down(2000.0);
    wake_and_judge(27000.0);

    // EN low for less than a clock while READY is high
    case_name = "EN low glitch";
    @(negedge clk);
    #(period / 4.0);
    en = 1'b0;
    #(period / 3.0);
    boost_pulses = 0;
    ready_rises = 0;
    wake_and_judge(27000.0);

    // EN high for less than a clock while powered down
    case_name = "EN high glitch";
    power_down(5000.0);
    @(negedge clk);
    en = 1'b1;
    #(period / 3.0);
    en = 1'b0;
    #(20.0 * period);
    check(boost_pulses == 0 && ready_rises == 0, "an output rose after a short EN pulse");

    // CLK stopped while EN is low, started again before EN rises
    case_name = "CLK stopped while EN is low";
    power_down(1000.0);
    clk_run = 1'b0;
    #20000;
    check(!boost && !ready, "an output rose with the clock stopped");
    clk_run = 1'b1;
    #(3.0 * period);
    wake_and_judge(27000.0);

    $display("sequencer: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
