`timescale 1ns / 1ps

module dwa_reset;

  localparam real PERIOD = 12.5;
  localparam int TRIALS = 16;
  localparam int CYCLES = 120;
  localparam int REPORTED = 12;

  // Each trial releases rst_n at its own phase, in ns after a rising edge,
  // and asserts it again mid-run at another. The phases include both edges
  // themselves and points a picosecond either side of them.
  function automatic real phase(input int index);
    case (index % TRIALS)
      0:       phase = 0.0;
      1:       phase = 0.001;
      2:       phase = 0.05;
      3:       phase = 1.0;
      4:       phase = 2.9;
      5:       phase = 4.7;
      6:       phase = 6.2;
      7:       phase = 6.249;
      8:       phase = 6.25;
      9:       phase = 6.251;
      10:      phase = 6.3;
      11:      phase = 7.8;
      12:      phase = 9.4;
      13:      phase = 11.0;
      14:      phase = 12.45;
      default: phase = 12.499;
    endcase
  endfunction

  // STIMULUS
  logic       clk = 1'b1;
  logic       dwa_en = 1'b1;
  logic [6:0] therm = 7'b0000000;

  // Rising edges at whole periods
  always #(PERIOD / 2) clk = ~clk;

  // Codes with bubbles and both ends of the range
  function automatic logic [6:0] code(input int cycle);
    case (cycle % 11)
      0:       code = 7'b0000111;
      1:       code = 7'b0011111;
      2:       code = 7'b1111111;
      3:       code = 7'b0000000;
      4:       code = 7'b0001011;
      5:       code = 7'b0111111;
      6:       code = 7'b0000001;
      7:       code = 7'b0001111;
      8:       code = 7'b1011111;
      9:       code = 7'b0000011;
      default: code = 7'b0111111;
    endcase
  endfunction

  // Codes change 1 ns after each rising edge, as the comparator latches do.
  // The enable is low across the second release.
  initial begin
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #1.0;
      therm  = code(cycle);
      dwa_en = !(cycle >= 63 && cycle < 69) && !(cycle >= 95 && cycle < 99);
    end
  end

  // DEVICES UNDER TEST
  logic [TRIALS-1:0]   rst_n;
  logic [TRIALS-1:0]   watching;
  logic [7*TRIALS-1:0] sel;
  logic [3*TRIALS-1:0] dout;

  int samples = 0;
  int unknown_outputs = 0;

  task automatic check(input int trial, input string moment);
    logic [6:0] sel_now;
    logic [2:0] dout_now;

    sel_now  = sel[7*trial +: 7];
    dout_now = dout[3*trial +: 3];
    samples += 2;
    if ($isunknown(sel_now)) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED)
        $display("trial %0d, release phase %0.3f ns, %s at %0.3f ns: sel %b", trial, phase(trial),
                 moment, $realtime, sel_now);
    end
    if ($isunknown(dout_now)) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORTED)
        $display("trial %0d, release phase %0.3f ns, %s at %0.3f ns: dout %b", trial, phase(trial),
                 moment, $realtime, dout_now);
    end
  endtask

  for (genvar trial = 0; trial < TRIALS; trial++) begin : trials
    dwa dut (
      .clk    (clk),
      .rst_n  (rst_n[trial]),
      .dwa_en (dwa_en),
      .therm  (therm),
      .sel    (sel[7*trial +: 7]),
      .dout   (dout[3*trial +: 3])
    );

    // The first reset is asserted before the first rising edge, while every
    // register is still unknown. The second lands with the pointer away from 0.
    initial begin
      rst_n[trial]    = 1'bx;
      watching[trial] = 1'b0;

      #1.0;
      rst_n[trial] = 1'b0;
      #0.01;
      check(trial, "after assertion");
      watching[trial] = 1'b1;

      #(6 * PERIOD + phase(trial) - 1.01);
      rst_n[trial] = 1'b1;

      #(56 * PERIOD - phase(trial) + phase(trial + 5));
      rst_n[trial] = 1'b0;
      #0.01;
      check(trial, "after assertion");

      #(3 * PERIOD - phase(trial + 5) + phase(trial) - 0.01);
      rst_n[trial] = 1'b1;
    end
  end

  // Every falling edge, where the retimer takes sel
  always @(negedge clk)
    for (int trial = 0; trial < TRIALS; trial++)
      if (watching[trial]) check(trial, "at falling edge");

  // RESULT
  initial begin
    #((CYCLES + 1) * PERIOD + 2.0);
    if (unknown_outputs > REPORTED)
      $display("%0d more unknown samples not listed", unknown_outputs - REPORTED);
    $display("release_phases = %0d", TRIALS);
    $display("checked_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
