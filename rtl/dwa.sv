// Data-weighted averaging selector for the seven DAC unit cells.
module dwa (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dwa_en,
  input  logic [6:0] therm,
  output logic [6:0] sel,
  output logic [2:0] dout
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // THERMOMETER CODE OF A LEVEL
  function automatic logic [6:0] thermometer(input logic [2:0] level);
    for (int k = 0; k < 7; k++) thermometer[k] = (level > 3'(k));
  endfunction

  // ONES COUNT
  // Counting ones rather than finding the top one limits a bubble to one LSB.
  logic [2:0] count;

  always_comb begin
    count = '0;
    for (int k = 0; k < 7; k++) count = count + 3'(therm[k]);
  end

  // POINTER ADDER
  logic [2:0] pointer;          // cell index 0 to 6
  logic [6:0] pointer_therm;    // registered thermometer code of pointer
  logic [3:0] sum;
  logic       wrap;
  logic [2:0] pointer_end;
  logic [6:0] end_therm;

  assign sum         = {1'b0, pointer} + {1'b0, count};
  assign wrap        = (sum >= 4'd7);
  assign pointer_end = wrap ? 3'(sum - 4'd7) : sum[2:0];
  assign end_therm   = thermometer(pointer_end);

  // SELECTION
  always_comb begin
    if (!dwa_en)   sel = therm;
    else if (wrap) sel = ~(pointer_therm ^ end_therm);
    else           sel = pointer_therm ^ end_therm;
  end

  // REGISTERS
  // Everything registers on the rising edge, so sel is steady when the
  // retimer samples it on the falling edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pointer       <= '0;
      pointer_therm <= '0;
      dout          <= '0;
    end else begin
      pointer       <= dwa_en ? pointer_end : 3'd0;
      pointer_therm <= dwa_en ? end_therm : 7'd0;
      dout          <= count;
    end

endmodule
