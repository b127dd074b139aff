// Runs one model stage over a list of input levels and writes its decisions and residues.
`timescale 1ns / 1ps
module ramp_tb;

  logic sample = 0;
  real vin = 0.0;
  int decision;
  real vout;

  stage dut (.sample(sample), .vin(vin), .decision(decision), .vout(vout));

  initial begin
    string levels_path;
    string out_path;
    int levels_file;
    int out_file;
    int count;
    real level;

    if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "ramp_tb: no +levels=<file>");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "ramp_tb: no +out=<file>");
    levels_file = $fopen(levels_path, "r");
    if (levels_file == 0) $fatal(1, "ramp_tb: cannot open '%s'", levels_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "ramp_tb: cannot write '%s'", out_path);

    // parameters are read at time 0
    #1;
    count = 0;
    while ($fscanf(levels_file, "%f", level) == 1) begin
      vin = level;
      #1 sample = 1;
      #1 sample = 0;
      $fdisplay(out_file, "%.17g %0d %.17g", vin, decision, vout);
      count++;
    end
    if (!$feof(levels_file)) $fatal(1, "ramp_tb: level %0d of '%s' is not a number", count + 1, levels_path);
    $fclose(levels_file);
    $fclose(out_file);
    $display("levels = %0d", count);
    $finish;
  end

endmodule
