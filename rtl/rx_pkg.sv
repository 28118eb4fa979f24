package rx_pkg;

  // register reset values
  localparam logic [1:0] BOOST_DEFAULT_2G = 2'd0;
  localparam logic [1:0] BOOST_DEFAULT_1G = 2'd0;
  localparam logic [7:0] SETTLE_WAIT_WORDS = 8'd32;
  localparam logic [2:0] MARGIN_STEPS = 3'd2;
  localparam logic [4:0] DELAY_RESET = 5'd16;
  localparam logic DELAY_RETUNE_RESET = 1'b1;

  // mid codes, 15/16 and 7/8 straddle zero
  localparam logic [4:0] OFFSET_MID = 5'd16;
  localparam logic [3:0] TRIM_MID = 4'd8;

  // offset loop
  localparam int DECISION_WORDS = 4;
  localparam int CODE_SETTLE_WORDS = 4;
  localparam int RETUNE_STEPS = 4;

  // delay search, started on the raw stream if no sync byte is found this many words into hs entry
  localparam int RAW_SEARCH_WORDS = 64;
  localparam int RUN_WORDS = 16;
  localparam int DELAY_SETTLE_WORDS = 4;

  // search passes, ctle margin added each pass
  localparam int SEARCH_PASSES = 3;
  localparam int OFFSET_MARGIN_STEPS = 4;

  // delay retune period and clean run, in checked words
  localparam int DELAY_RETUNE_PERIOD_WORDS = 512;
  localparam int DELAY_RETUNE_CLEAN_WORDS = 16;

  // prbs7 counters
  localparam int BLOCK_WORDS = 16;

  // time-outs in words
  localparam int TIMEOUT_POWER_UP = 1024;
  localparam int TIMEOUT_CAL = 2048;
  localparam int TIMEOUT_IDLE = 1024;
  localparam int TIMEOUT_WAKE = 512;
  localparam int TIMEOUT_HS_ENTRY = 1024;
  localparam int TIMEOUT_RETUNE = 512;
  localparam int TIMEOUT_TRAIN = 6144;
  localparam int TIMEOUT_DELAY_RETUNE = 512;

  typedef enum logic [3:0] {
    ST_POWER_UP = 4'd0,
    ST_CAL      = 4'd1,
    ST_IDLE     = 4'd2,
    ST_WAKE     = 4'd3,
    ST_HS_ENTRY = 4'd4,
    ST_HS_DATA  = 4'd5,
    ST_RETUNE   = 4'd6
  } state_t;

endpackage
