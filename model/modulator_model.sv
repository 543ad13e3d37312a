// Real-number model of the second-order continuous-time modulator around its DWA logic.
module modulator_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dwa_en,
  input  real        vin,       // input over the coming DAC window, DAC units (7 = full scale)
  output logic [6:0] therm,
  output logic [6:0] sel,
  output logic [2:0] dout
);

  // LOOP COEFFICIENTS
  // Voltages are in quantizer half-steps and the DAC moves 2 per cell. The first path carries
  // DAC1 and the input through both integrators, the second DAC2 through the second alone.
  real b1 = 11.0 / 24.0;        // first path, sampled pulse response numerator
  real b2 = 0.75;
  real b3 = -5.0 / 24.0;
  real e1 = 37.0 / 24.0;        // second path numerator
  real e2 = -5.0 / 24.0;
  real p1 = 1.0;                // first integrator pole per period
  real p2 = 1.0;                // second integrator pole per period
  real input_gain = 1.0;        // input against the mean DAC1 cell

  // ERROR SOURCES
  real swing = 1.0e9;           // OA2 output limit, half-steps differential
  real unit_error [7];          // DAC1 cells against their mean
  real offset [7];              // comparators, half-steps
  real comparator_sigma = 0.0;  // half-steps rms
  real input_sigma = 0.0;       // DAC units rms per sample, in-band noise times 4 at OSR 16
  longint unsigned seed = 64'd1;

  // PARAMETERS FROM THE COMMAND LINE
  initial begin
    for (int k = 0; k < 7; k++) begin
      unit_error[k] = 0.0;
      offset[k] = 0.0;
    end
    void'($value$plusargs("b1=%f", b1));
    void'($value$plusargs("b2=%f", b2));
    void'($value$plusargs("b3=%f", b3));
    void'($value$plusargs("e1=%f", e1));
    void'($value$plusargs("e2=%f", e2));
    void'($value$plusargs("p1=%f", p1));
    void'($value$plusargs("p2=%f", p2));
    void'($value$plusargs("input_gain=%f", input_gain));
    void'($value$plusargs("swing=%f", swing));
    void'($value$plusargs("comparator_sigma=%f", comparator_sigma));
    void'($value$plusargs("input_sigma=%f", input_sigma));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("unit_error0=%f", unit_error[0]));
    void'($value$plusargs("unit_error1=%f", unit_error[1]));
    void'($value$plusargs("unit_error2=%f", unit_error[2]));
    void'($value$plusargs("unit_error3=%f", unit_error[3]));
    void'($value$plusargs("unit_error4=%f", unit_error[4]));
    void'($value$plusargs("unit_error5=%f", unit_error[5]));
    void'($value$plusargs("unit_error6=%f", unit_error[6]));
    void'($value$plusargs("offset0=%f", offset[0]));
    void'($value$plusargs("offset1=%f", offset[1]));
    void'($value$plusargs("offset2=%f", offset[2]));
    void'($value$plusargs("offset3=%f", offset[3]));
    void'($value$plusargs("offset4=%f", offset[4]));
    void'($value$plusargs("offset5=%f", offset[5]));
    void'($value$plusargs("offset6=%f", offset[6]));
    if (seed == 0) seed = 64'd1;
  end

  // GAUSSIAN NOISE
  // xorshift64 and Box-Muller, so that every simulator draws the same sequence from a seed
  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 7;
    seed ^= seed << 17;
    return (real'(seed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    return radius * $cos(angle);
  endfunction

  // LOOP FILTER STATE
  real w [3];                   // first-path drive of the last three windows
  real d2 [2];                  // DAC2 level of the last two windows
  real q1, r1, r2;              // first integrator, first path at the output, second path
  real y;                       // quantizer input
  real level1, level2;          // DAC1 and DAC2 over the current window
  real drive;

  initial begin
    w = '{0.0, 0.0, 0.0};
    d2 = '{0.0, 0.0};
    therm = '0;
    q1 = 0.0;
    r1 = 0.0;
    r2 = 0.0;
    y = 0.0;
  end

  // SAMPLING EDGE
  // Every window started before this edge moves the filter one period on, the newest by
  // its first half alone, and the comparators then decide on the output.
  always @(posedge clk) begin
    real fir1, fir2, excess;

    fir1 = b1 * w[0] + b2 * w[1] + b3 * w[2];
    fir2 = e1 * d2[0] + e2 * d2[1];
    q1 = p1 * q1 + fir1;
    r1 = p2 * r1 + q1;
    r2 = p2 * r2 + fir2;
    y = r1 - r2;

    // OA2 stops at its swing, which halts the first path's state
    excess = 0.0;
    if (y > swing) excess = y - swing;
    if (y < -swing) excess = y + swing;
    r1 = r1 - excess;
    y = y - excess;

    for (int k = 0; k < 7; k++)
      therm[k] <= (y + comparator_sigma * gaussian() > real'(2 * k - 6) + offset[k]);
  end

  // DWA LOGIC
  dwa selector (
    .clk    (clk),
    .rst_n  (rst_n),
    .dwa_en (dwa_en),
    .therm  (therm),
    .sel    (sel),
    .dout   (dout)
  );

  // RETIMER AND DACS
  // The falling edge starts the next window, with DAC1's element errors and the input
  // noise folded into the first path's drive.
  always @(negedge clk) begin
    level1 = 0.0;
    level2 = 0.0;
    for (int k = 0; k < 7; k++) begin
      level1 += (sel[k] ? 1.0 : -1.0) * (1.0 + unit_error[k]);
      level2 += sel[k] ? 1.0 : -1.0;
    end
    drive = input_gain * (vin + input_sigma * gaussian()) - level1;
    w[2] = w[1];
    w[1] = w[0];
    w[0] = drive;
    d2[1] = d2[0];
    d2[0] = level2;
  end

endmodule
