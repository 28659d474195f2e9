  task automatic read_icur_table();
    string path, line, key, extra;
    integer fd, items, found;
    integer code [0:BANDS-1];
    if (!$value$plusargs("qvco_params=%s", path))
      $fatal(1, "%m: no +qvco_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "%m: cannot open parameter file %s", path);
    found = 0;
    while ($fgets(line, fd) > 0) begin
      key = "";
      items = $sscanf(line, "%s", key);
      if (key != "icur_table")
        continue;
      extra = "";
      items = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %s", key,
                      code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7],
                      code[8], code[9], code[10], code[11], code[12], code[13], code[14],
                      code[15], extra);
      if (items != BANDS + 1)
        $fatal(1, "%m: icur_table needs exactly %0d codes: %s", BANDS, line);
      for (int b = 0; b < BANDS; b++) begin
        if ($isunknown(code[b]) || code[b] < 0 || code[b] > 7)
          $fatal(1, "%m: icur_table code of band %0d is not 0 to 7: %s", b, line);
        icur_table[b] = code[b];
      end
      found++;
    end
    $fclose(fd);
    if (found != 1)
      $fatal(1, "%m: %s holds %0d icur_table lines, not one", path, found);
  endtask
