`timescale 1ns / 1ps

module dwa_bench;

  localparam real PERIOD = 12.5;
  localparam real FULL_SCALE = 7.0;
  localparam real PI = 3.14159265358979;
  localparam int CELLS = 7;
  localparam int REPORTED = 20;

  // STIMULUS PLAN
  // Stretch lengths in cycles, applied in this order after reset. An input
  // exactly on a level holds the ideal loop in a short limit cycle, so the
  // DC stretches sit 0.01 DAC units above their level, which gives runs of
  // 20 to 40 cycles at one count.
  localparam int LEVEL = 210;
  localparam int SINE = 1400;
  localparam int SINE_PERIOD = 700;
  localparam int BYPASS = 210;
  localparam int TAIL = 280;
  localparam int FALL = 350;
  localparam int RAMP = 1400;
  localparam int CYCLES = 6 * LEVEL + SINE + BYPASS + TAIL + FALL + RAMP;
  localparam real LEVEL_OFFSET = 0.01;

  function automatic real stimulus(input int cycle);
    int step;

    step = cycle;
    if (step < 6 * LEVEL) return 2.0 * (step / LEVEL + 1) - FULL_SCALE + LEVEL_OFFSET;
    step -= 6 * LEVEL;
    if (step < SINE) return 0.9 * FULL_SCALE * $sin(2.0 * PI * step / SINE_PERIOD);
    step -= SINE;
    if (step < BYPASS + TAIL) return 0.5 * FULL_SCALE * $sin(2.0 * PI * step / 140.0);
    step -= BYPASS + TAIL;
    if (step < FALL) return -FULL_SCALE * step / FALL;
    step -= FALL;
    return FULL_SCALE * (2.0 * step / RAMP - 1.0);
  endfunction

  function automatic logic enabled(input int cycle);
    int first;

    first = 6 * LEVEL + SINE;
    return !(cycle >= first && cycle < first + BYPASS);
  endfunction

  // MODEL
  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b1;
  real        vin = 0.0;
  logic [6:0] therm;
  logic [6:0] sel;
  logic [2:0] dout;

  modulator_model model (
    .clk    (clk),
    .rst_n  (rst_n),
    .dwa_en (dwa_en),
    .vin    (vin),
    .therm  (therm),
    .sel    (sel),
    .dout   (dout)
  );

  // Rising edges at whole periods
  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE
  // The reference follows the two-flop synchroniser, so its pointer and
  // DOUT first move at the third rising edge after rst_n rises. Each edge
  // uses the code sampled at the falling edge before it.
  logic [1:0] reference_sync;
  int         pointer;
  int         expected_dout;
  int         sampled_count;
  logic       sampled_enable;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference_sync <= 2'b00;
      pointer        <= 0;
      expected_dout  <= 0;
    end else begin
      reference_sync <= {reference_sync[0], 1'b1};
      if (reference_sync[1]) begin
        pointer       <= sampled_enable ? (pointer + sampled_count) % CELLS : 0;
        expected_dout <= sampled_count;
      end
    end

  function automatic logic [6:0] rotated(input int first, input int count);
    rotated = '0;
    for (int step = 0; step < count; step++) rotated[(first + step) % CELLS] = 1'b1;
  endfunction

  // FAILURES
  localparam int ONES = 0;
  localparam int SELECTION = 1;
  localparam int DOUT = 2;
  localparam int RUN_USE = 3;
  localparam int BALANCE = 4;
  localparam int COVERAGE = 5;

  int failures = 0;
  int failures_of [6];
  int cycles = 0;

  task automatic fail(input int kind, input string what, input string expected, input string got);
    failures++;
    failures_of[kind]++;
    if (failures <= REPORTED)
      $display("cycle %0d: %s, expected %s, got %s", cycles, what, expected, got);
  endtask

  // RUNS OF CONSTANT COUNT
  // A run holds only cycles whose count moves the pointer, so dwa_en low and
  // the cycles that the synchroniser still holds break it. Inside a run every
  // seven consecutive cycles must use each cell exactly count times.
  int         run_count = -1;
  int         run_length = 0;
  logic [6:0] recent [CELLS];
  int         windows = 0;
  int         count_windows [8];
  int         count_cycles [8];
  int         held_cycles = 0;
  int         bypass_cycles = 0;
  int         constant_runs = 0;
  int         longest_run = 0;
  int         runs_by_length [10];

  // Bins of 7 to 13, 14 to 20 and 21 to 27 cycles hold one, two and three
  // complete windows of seven
  function automatic int length_bin(input int length);
    if (length <= 6) return length - 1;
    if (length <= 27) return length / 7 + 5;
    return 9;
  endfunction

  task automatic close_run();
    if (run_length > 0) begin
      constant_runs++;
      runs_by_length[length_bin(run_length)]++;
      if (run_length > longest_run) longest_run = run_length;
    end
    run_count  = -1;
    run_length = 0;
  endtask

  // USE BALANCE
  // Counts adding up to 7m + r since the pointer last started from 0 must
  // have used every cell m times and cells 0 to r - 1 once more, so any
  // stretch whose counts add up to 7m uses each cell exactly m times.
  int total = 0;
  int uses_since_start [CELLS];

  task automatic restart_balance();
    total = 0;
    for (int element = 0; element < CELLS; element++) uses_since_start[element] = 0;
  endtask

  // CHECKS AT THE FALLING EDGE
  // The retimer takes sel here, and therm, dwa_en and the registers are
  // steady half a period either side.
  logic checking = 1'b0;

  always @(negedge clk)
    if (checking) begin
      int         count;
      logic [6:0] expected;
      logic       advancing;
      int         uses;
      logic       wrong;
      string      expected_text;
      string      got;

      count = $countones(therm);
      advancing = dwa_en && reference_sync[1];
      cycles++;
      count_cycles[count]++;

      // Selection and count
      if ($countones(sel) != count)
        fail(ONES, "ones in sel", $sformatf("%0d", count),
             $sformatf("%0d (sel %07b)", $countones(sel), sel));

      expected = dwa_en ? rotated(pointer, count) : therm;
      if (sel != expected)
        fail(SELECTION,
             dwa_en ? $sformatf("cells from pointer %0d", pointer) : "sel with dwa_en low",
             $sformatf("%07b", expected), $sformatf("%07b", sel));

      if (32'(dout) != expected_dout)
        fail(DOUT, "dout", $sformatf("%0d", expected_dout), $sformatf("%0d", dout));

      // Runs
      if (!dwa_en) bypass_cycles++;
      else if (!advancing) held_cycles++;

      if (!advancing) close_run();
      else if (count != run_count) begin
        close_run();
        run_count  = count;
        run_length = 1;
      end else begin
        run_length++;
      end

      recent[cycles % CELLS] = sel;
      if (run_length >= CELLS) begin
        windows++;
        count_windows[count]++;
        got = "";
        wrong = 1'b0;
        for (int element = CELLS - 1; element >= 0; element--) begin
          uses = 0;
          for (int back = 0; back < CELLS; back++) uses += 32'(recent[back][element]);
          got = {got, $sformatf(" %0d", uses)};
          if (uses != count) wrong = 1'b1;
        end
        if (wrong)
          fail(RUN_USE, $sformatf("uses of cells 6 to 0 in 7 cycles at count %0d", count),
               $sformatf("%0d each", count), got.substr(1, got.len() - 1));
      end

      // Balance
      if (!advancing) restart_balance();
      else begin
        total += count;
        expected_text = "";
        got = "";
        wrong = 1'b0;
        for (int element = CELLS - 1; element >= 0; element--) begin
          uses_since_start[element] += 32'(sel[element]);
          uses = total / CELLS + 32'(element < total % CELLS);
          expected_text = {expected_text, $sformatf(" %0d", uses)};
          got = {got, $sformatf(" %0d", uses_since_start[element])};
          if (uses_since_start[element] != uses) wrong = 1'b1;
        end
        if (wrong)
          fail(BALANCE, $sformatf("uses of cells 6 to 0 over %0d counts", total),
               expected_text.substr(1, expected_text.len() - 1), got.substr(1, got.len() - 1));
      end

      sampled_count  = count;
      sampled_enable = dwa_en;
    end

  // STIMULUS AND RESULT
  // rst_n rises between edges, and vin and dwa_en change 1 ns after each
  // rising edge so that both are steady at the edge that registers them.
  bit finished = 1'b0;

  initial begin
    restart_balance();
    repeat (4) @(posedge clk);
    #(PERIOD / 2 + 2.0);
    rst_n = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #1.0;
      vin    = stimulus(cycle);
      dwa_en = enabled(cycle);
      if (cycle == 0) checking = 1'b1;
    end
    @(posedge clk);
    checking = 1'b0;
    close_run();

    // Coverage
    for (int count = 0; count <= CELLS; count++)
      if (count_cycles[count] == 0)
        fail(COVERAGE, "coverage", $sformatf("cycles at count %0d", count), "none");
    for (int count = 1; count < CELLS; count++)
      if (count_windows[count] == 0)
        fail(COVERAGE, "coverage", $sformatf("a run of 7 cycles at count %0d", count), "none");
    if (bypass_cycles == 0) fail(COVERAGE, "coverage", "cycles with dwa_en low", "none");

    if (failures > REPORTED) $display("%0d more failures not listed", failures - REPORTED);
    $display("cycles = %0d", cycles);
    for (int count = 0; count <= CELLS; count++)
      $display("cycles_at_count_%0d = %0d", count, count_cycles[count]);
    $display("held_cycles = %0d", held_cycles);
    $display("bypass_cycles = %0d", bypass_cycles);
    $display("constant_runs = %0d", constant_runs);
    for (int length = 1; length <= 6; length++)
      $display("runs_of_%0d = %0d", length, runs_by_length[length - 1]);
    $display("runs_of_7_to_13 = %0d", runs_by_length[6]);
    $display("runs_of_14_to_20 = %0d", runs_by_length[7]);
    $display("runs_of_21_to_27 = %0d", runs_by_length[8]);
    $display("runs_of_28_up = %0d", runs_by_length[9]);
    $display("longest_run = %0d", longest_run);
    $display("windows = %0d", windows);
    for (int count = 0; count <= CELLS; count++)
      $display("windows_at_count_%0d = %0d", count, count_windows[count]);
    $display("ones_failures = %0d", failures_of[ONES]);
    $display("selection_failures = %0d", failures_of[SELECTION]);
    $display("dout_failures = %0d", failures_of[DOUT]);
    $display("run_use_failures = %0d", failures_of[RUN_USE]);
    $display("balance_failures = %0d", failures_of[BALANCE]);
    $display("coverage_failures = %0d", failures_of[COVERAGE]);
    $display("failures = %0d", failures);
    finished = 1'b1;
    $finish;
  end

  final if (!finished) $fatal(1, "dwa_bench stopped before the end of its stimulus");

endmodule
