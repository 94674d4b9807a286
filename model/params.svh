// params.svh: the model's parameter reader, included in each block of the model.
// The parameter file (+params=FILE) holds one `name = value` line each; '#' starts a comment
// line. A missing or repeated name, an unparsed line or a missing file stops the run.

function automatic real param(input string key);
  integer fd, r, found;
  string file, line, name;
  real value;
  if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
  fd = $fopen(file, "r");
  if (fd == 0) $fatal(1, "model: cannot open %s", file);
  found = 0;
  param = 0.0;
  while (!$feof(fd)) begin
    r = $fgets(line, fd);
    if (r > 0 && $sscanf(line, "%s", name) == 1 && name.substr(0, 0) != "#") begin
      if ($sscanf(line, "%s = %f", name, value) != 2)
        $fatal(1, "model: %s: unparsed line: %s", file, line);
      if (name == key) begin
        found = found + 1;
        param = value;
      end
    end
  end
  $fclose(fd);
  if (found != 1) $fatal(1, "model: %s: %0d lines for %s (one needed)", file, found, key);
endfunction

// a standard normal deviate from a seeded $dist_normal (integer, 1e-6 resolution)
`ifndef AUB_SAR_GAUSS
`define AUB_SAR_GAUSS
`define GAUSS(seed) (1.0e-6 * $dist_normal(seed, 0, 1000000))
`endif

localparam real K_BOLTZMANN = 1.380649e-23;  // J/K
