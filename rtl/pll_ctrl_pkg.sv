package pll_ctrl_pkg;

  localparam int START_WAIT_CYCLES = 32;
  localparam int AMP_STEPS = 5;
  localparam int AMP_SETTLE_CYCLES = 12;
  localparam int TAIL_MARGIN_CODES = 2;
  localparam int SEARCH_STEPS = 4;
  localparam int SEARCH_SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 96;
  localparam int WINDOW_CYCLES_LONG = 128;
  localparam int LOCK_WINDOW_CYCLES = 32;
  localparam int LOCK_WINDOWS = 4;
  localparam int DIV_REQ_WAIT_CYCLES = 2;
  localparam int WATCHDOG_CYCLES = 16;

endpackage
