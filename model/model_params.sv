// Characterised parameters shared by the lane and replica models

package model_params;

  real values[string];
  bit loaded = 0;
  string source = "";

  // typical values, written by benches/model.py --typical
  `include "typical_params.svh"

  function automatic int fields(string line);
    int count = 0;
    bit in_field = 0;
    for (int k = 0; k < line.len(); k++) begin
      if (line[k] == " " || line[k] == "\t" || line[k] == "\n" || line[k] == "\r") in_field = 0;
      else if (!in_field) begin
        in_field = 1;
        count++;
      end
    end
    return count;
  endfunction

  function automatic void load();
    string path, line, name;
    real value;
    int fd, count, number;
    real from_file[string];

    if (loaded) return;
    loaded = 1;
    set_typical();
    if (!$value$plusargs("model_params=%s", path)) begin
      source = "built-in typical values";
      return;
    end

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2 || fields(line) != 2)
        $fatal(1, "model parameters: %s line %0d is not 'name value': %s", path, number, line);
      if (!values.exists(name))
        $fatal(1, "model parameters: %s line %0d names unknown parameter %s", path, number, name);
      if (value != value)
        $fatal(1, "model parameters: %s line %0d gives %s no number", path, number, name);
      from_file[name] = value;
    end
    $fclose(fd);

    // A file stands for one corner, so it must give every value.
    foreach (values[key])
      if (!from_file.exists(key))
        $fatal(1, "model parameters: %s lacks %s", path, key);
    foreach (from_file[key]) values[key] = from_file[key];
    source = path;
  endfunction

  function automatic real get(string name);
    if (!loaded) load();
    if (!values.exists(name)) $fatal(1, "model parameters: no value for %s", name);
    return values[name];
  endfunction

endpackage
