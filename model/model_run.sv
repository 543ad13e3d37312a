// Runs the modulator model on an input record and writes the quantizer's decisions.
`timescale 1ps / 1ps
module model_run;

  localparam int PERIOD = 12500;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b1;
  real        vin = 0.0;
  logic [6:0] therm;
  logic [6:0] sel;
  logic [2:0] dout;

  modulator_model model (.*);

  string input_path, output_path;
  int    reset_cycles = 3;
  int    enable = 1;
  int    stimulus, result, status, cycle;
  real   value;

  // Reset is released a quarter period after an edge, as in the transistor bench
  initial begin
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "model_run: no +input=FILE");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model_run: no +output=FILE");
    void'($value$plusargs("reset_cycles=%d", reset_cycles));
    void'($value$plusargs("dwa=%d", enable));
    dwa_en = (enable != 0);

    stimulus = $fopen(input_path, "r");
    if (stimulus == 0) $fatal(1, "model_run: cannot read %s", input_path);
    result = $fopen(output_path, "w");
    if (result == 0) $fatal(1, "model_run: cannot write %s", output_path);

    cycle = 0;
    while (1) begin
      status = $fscanf(stimulus, "%f", value);
      if (status != 1) break;

      // window of this cycle starts at the falling edge
      #(PERIOD / 2);
      vin = value;
      clk = 1'b0;

      #(PERIOD / 4);
      if (cycle == reset_cycles) rst_n = 1'b1;

      #(PERIOD / 4);
      clk = 1'b1;
      #1;
      $fwrite(result, "%0d %0d %0b\n", cycle + 1, $countones(therm), sel);
      cycle++;
    end

    if (!$feof(stimulus)) $fatal(1, "model_run: unreadable value after %0d cycles", cycle);
    $fclose(stimulus);
    $fclose(result);
    $display("model_run: %0d cycles", cycle);
    $finish;
  end

endmodule
