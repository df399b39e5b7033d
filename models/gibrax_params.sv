`timescale 1fs/1fs
// Run-time parameters of the block models, and the count of model assertions that failed.
package gibrax_params;

  real   values[string];
  bit    loaded = 1'b0;
  string source = "";
  int    violations = 0;
  int    missing = 0;

  function automatic void violation(string block, string what);
    violations++;
    if (violations <= 20)
      $display("MODEL ASSERTION %s: %s at %0.3f ns", block, what, $realtime / 1.0e6);
  endfunction

  // PARAMETER FILE
  // One "name = value" a line, numbers only, with # starting a comment line.
  function automatic void load();
    int    fd;
    int    got;
    string line;
    string name;
    string equals;
    real   value;

    if (loaded)
      return;
    loaded = 1'b1;
    if (!$value$plusargs("params=%s", source)) begin
      $display("MODEL PARAMETERS: no +params=FILE given");
      missing++;
      return;
    end
    fd = $fopen(source, "r");
    if (fd == 0) begin
      $display("MODEL PARAMETERS: cannot open %s", source);
      missing++;
      return;
    end
    while (!$feof(fd)) begin
      got = $fgets(line, fd);
      if (got == 0)
        break;
      if (line.len() == 0 || line.getc(0) == "#" || line.getc(0) == "\n")
        continue;
      if ($sscanf(line, "%s %s %f", name, equals, value) == 3 && equals == "=")
        values[name] = value;
      else begin
        $display("MODEL PARAMETERS: cannot read line '%s' of %s", line, source);
        missing++;
      end
    end
    $fclose(fd);
  endfunction

  function automatic real get(string name);
    load();
    if (!values.exists(name)) begin
      $display("MODEL PARAMETERS: %s is not in %s", name, source);
      missing++;
      return 0.0;
    end
    return values[name];
  endfunction

  function automatic string indexed(string stem, int index, int digits);
    if (digits == 3)
      return $sformatf("%s_%03d", stem, index);
    if (digits == 2)
      return $sformatf("%s_%02d", stem, index);
    return $sformatf("%s_%0d", stem, index);
  endfunction

  // Piecewise-linear look-up, held flat beyond the end points.
  function automatic real interpolate(real x, real xs[], real ys[]);
    if (xs.size() == 0)
      return 0.0;
    if (x <= xs[0])
      return ys[0];
    for (int k = 1; k < xs.size(); k++)
      if (x <= xs[k])
        return ys[k-1] + (ys[k] - ys[k-1]) * (x - xs[k-1]) / (xs[k] - xs[k-1]);
    return ys[xs.size()-1];
  endfunction

  // Bench settings that are not parameters of the design.
  function automatic real knob(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

endpackage
