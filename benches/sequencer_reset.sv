// Leywake sequencer reset test
`timescale 1ns/1ps

module sequencer_reset;

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  logic       en;
  logic       alive;
  logic [3:0] boost_cycles;
  logic [5:0] ready_cycles;
  logic       boost;
  logic       ready;

  int unknown = 0;
  int samples = 0;

  leywake_sequencer dut (
    .clk          (clk),
    .en           (en),
    .alive        (alive),
    .boost_cycles (boost_cycles),
    .ready_cycles (ready_cycles),
    .boost        (boost),
    .ready        (ready)
  );

  always #50 if (clk_run) clk = ~clk;

  // count every output that is not a plain 0 or 1
  task automatic sample(input string where);
    samples++;
    // Icarus reads $isunknown of a concatenation wrongly, so the XOR reduction serves
    if ((^{boost, ready}) === 1'bx) begin
      unknown++;
      $display("reset: unknown output %b%b at %0t (%s)", ready, boost, $time, where);
    end
  endtask

  // sample at both clock edges for a number of cycles
  task automatic watch(input int cycles, input string where);
    repeat (2 * cycles) begin
      #50;
      sample(where);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Inputs and registers start unknown, as before DVDD is up. EN falling resets with the clock stopped.
    boost_cycles = 4'd8;
    ready_cycles = 6'd30;
    #10;
    en = 1'b0;
    alive = 1'b0;
    #1;
    sample("EN low, no clock yet");
    #200;
    sample("EN low, no clock");

    // start the clock with the reset held
    clk_run = 1'b1;
    watch(5, "EN low, clock running");

    // release EN with alive still low, then alive
    en = 1'b1;
    watch(5, "EN high, alive low");
    alive = 1'b1;
    watch(70, "running");

    // reset again mid-run, with every count setting
    for (int setting = 0; setting < 4; setting++) begin
      en = 1'b0;
      #1;
      sample("EN falling");
      boost_cycles = (setting[0]) ? 4'd15 : 4'd0;
      ready_cycles = (setting[1]) ? 6'd63 : 6'd0;
      watch(3, "EN low");
      en = 1'b1;
      watch(80, "running");
    end

    // alive falling alone resets too
    alive = 1'b0;
    #1;
    sample("alive falling");
    watch(3, "alive low");

    $display("reset: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
