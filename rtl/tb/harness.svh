// Signals, DUT and failure count shared by tia_ctrl's testbenches

  localparam real PERIOD_NS = 50.0;
  localparam int REPORT_LIMIT = 40;

  // pins in reset {sel1m, park1m, trim}: parked 4 MHz state, trim 0
  localparam logic [5:0] RESET_PINS = 6'b01_0000;

  logic       clk = 1'b0;
  logic       rst_n, range_1m;
  logic [3:0] bwtrim_4m, bwtrim_1m;
  logic       sel1m, park1m, ready;
  logic [3:0] trim;

  tia_ctrl dut (.*);

  int reset_clocks, settle_1m_clocks, settle_4m_clocks;
  // a netlist has no parameters, so its counts come from the RTL's run
`ifdef NETLIST
  initial begin
    reset_clocks     = `RESET_CLOCKS;
    settle_1m_clocks = `SETTLE_1M_CLOCKS;
    settle_4m_clocks = `SETTLE_4M_CLOCKS;
  end
`else
  initial begin
    reset_clocks     = dut.RESET_CLOCKS;
    settle_1m_clocks = dut.SETTLE_1M_CLOCKS;
    settle_4m_clocks = dut.SETTLE_4M_CLOCKS;
  end
`endif

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int seed = SEED;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  task automatic count_unknown;
    if ($isunknown(sel1m)) unknown_outputs++;
    if ($isunknown(park1m)) unknown_outputs++;
    if ($isunknown(trim)) unknown_outputs++;
    if ($isunknown(ready)) unknown_outputs++;
  endtask

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic finish;
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  endtask
