`timescale 1ns / 1ps

module model_tb #(
  parameter int CI1 = 30,
  parameter int CIN = 5,
  parameter int CD1 = 3,
  parameter int C21 = 4,
  parameter int CC13 = 2,
  parameter int CI2 = 19,
  parameter int C12 = 2,
  parameter int C32 = 2,
  parameter int CI3 = 21,
  parameter int C23 = 4,
  parameter int CD3 = 2,
  parameter int CC31 = 2,
  parameter real GAIN_WIDE = 3718.0,
  parameter real GAIN_NARROW = 2589.0,
  parameter real GBW_WIDE = 2.494e6,
  parameter real GBW_NARROW = 0.634e6,
  parameter real SLEW_WIDE = 0.855e6,
  parameter real SLEW_NARROW = 0.248e6,
  parameter real PERIOD_WIDE = 1.5625e-6,
  parameter real PERIOD_NARROW = 6.25e-6,
  parameter int LIMIT_POINTS_WIDE = 2,
  parameter int LIMIT_POINTS_NARROW = 2,
  parameter bit [64*LIMIT_POINTS_WIDE-1:0] LIMIT_WIDE =
    {-32'sd1800000, -32'sd1800000, 32'sd1800000, 32'sd1800000},
  parameter bit [64*LIMIT_POINTS_NARROW-1:0] LIMIT_NARROW =
    {-32'sd1800000, -32'sd1800000, 32'sd1800000, 32'sd1800000}
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range = 1'b1;
  real vin = 0.0;
  real vout;

  ladder_model #(
    .CI1(CI1), .CIN(CIN), .CD1(CD1), .C21(C21), .CC13(CC13),
    .CI2(CI2), .C12(C12), .C32(C32),
    .CI3(CI3), .C23(C23), .CD3(CD3), .CC31(CC31),
    .GAIN_WIDE(GAIN_WIDE), .GAIN_NARROW(GAIN_NARROW),
    .GBW_WIDE(GBW_WIDE), .GBW_NARROW(GBW_NARROW),
    .SLEW_WIDE(SLEW_WIDE), .SLEW_NARROW(SLEW_NARROW),
    .PERIOD_WIDE(PERIOD_WIDE), .PERIOD_NARROW(PERIOD_NARROW),
    .LIMIT_POINTS_WIDE(LIMIT_POINTS_WIDE), .LIMIT_POINTS_NARROW(LIMIT_POINTS_NARROW),
    .LIMIT_WIDE(LIMIT_WIDE), .LIMIT_NARROW(LIMIT_NARROW)
  ) dut (
    .clk(clk), .rst_n(rst_n), .range(range), .vin(vin), .vout(vout)
  );

  string stimulus_path, samples_path;
  int stimulus, samples, fields, lines, reset_level, range_level;
  real level;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "model_tb: no +stimulus=FILE");
    if (!$value$plusargs("samples=%s", samples_path))
      $fatal(1, "model_tb: no +samples=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "model_tb: cannot open %s", stimulus_path);
    samples = $fopen(samples_path, "w");
    if (samples == 0)
      $fatal(1, "model_tb: cannot open %s", samples_path);

    // a forever loop left by break lost the line count in Verilator 5.046,
    // so the loop tests the read itself
    lines = 0;
    fields = $fscanf(stimulus, "%d %d %f\n", reset_level, range_level, level);
    while (fields != -1) begin
      lines = lines + 1;
      if (fields != 3 || reset_level < 0 || reset_level > 1 || range_level < 0 || range_level > 1)
        $fatal(1, "model_tb: %s line %0d is not 'rst_n range vin'", stimulus_path, lines);

      // inputs change half a period before the stepping edge
      rst_n = reset_level[0];
      range = range_level[0];
      vin = level;
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $fwrite(samples, "%.17e\n", vout);
      fields = $fscanf(stimulus, "%d %d %f\n", reset_level, range_level, level);
    end

    if (lines == 0)
      $fatal(1, "model_tb: %s holds no stimulus", stimulus_path);
    $fclose(stimulus);
    $fclose(samples);
    $finish;
  end

endmodule
