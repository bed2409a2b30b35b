package pll_ctrl_pkg;

  // counts that differ from the product's, so that a test can tell them apart
  localparam int START_WAIT_CYCLES = 10;
  localparam int AMP_STEPS = 3;
  localparam int AMP_SETTLE_CYCLES = 7;
  localparam int TAIL_MARGIN_CODES = 1;
  localparam int SEARCH_STEPS = 2;
  localparam int SEARCH_SETTLE_CYCLES = 5;
  localparam int WINDOW_CYCLES = 40;
  localparam int WINDOW_CYCLES_LONG = 60;
  localparam int LOCK_WINDOW_CYCLES = 16;
  localparam int LOCK_WINDOWS = 2;
  localparam int DIV_REQ_WAIT_CYCLES = 2;
  localparam int WATCHDOG_CYCLES = 8;

endpackage
