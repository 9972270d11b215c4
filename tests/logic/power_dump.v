// Dumps every net of the logic, cell pins included, into the VCD named by the plusarg power_vcd, for the
// gates bench's power run. It is a second root beside baftune_logic and holds no logic of its own.
module baftune_power_dump;
  string path;
  initial begin
    if (!$value$plusargs("power_vcd=%s", path))
      $fatal(1, "the power run needs +power_vcd=PATH");
    $dumpfile(path);
    $dumpvars(0, baftune_logic);
  end
endmodule
