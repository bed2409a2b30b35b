package pll_ctrl_pkg;

// sequence counts, in clk_logic cycles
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

// watchdog, in fb_half cycles
localparam int WATCHDOG_CYCLES = 16;
localparam int WATCHDOG_RELEASE_CYCLES = 8;

// codes
localparam int TAIL_BITS = 5;
localparam int BAND_BITS = 4;
localparam int BAND_UNITS = 15;
localparam int TAIL_FULL_CODE = 31;
localparam int BAND_MID_CODE = 8;

// counts an end band may miss W by and still be pulled in by its fine range
localparam int PULL_COUNTS = 1;
localparam int PULL_COUNTS_LONG = 2;

// counter widths
localparam int FB_COUNT_BITS = 6;
localparam int WINDOW_COUNT_BITS = 8;

typedef enum logic [1:0] {
  SEQ_WAIT,
  SEQ_AMP,
  SEQ_SEARCH,
  SEQ_RUN
} seq_state_t;

endpackage
