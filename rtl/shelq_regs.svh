// register addresses
localparam logic [3:0] ADDR_CONTROL = 4'h0;
localparam logic [3:0] ADDR_STATUS = 4'h1;
localparam logic [3:0] ADDR_BAND = 4'h2;
localparam logic [3:0] ADDR_ILFD = 4'h3;
localparam logic [3:0] ADDR_ICP = 4'h4;
localparam logic [3:0] ADDR_WINDOW_LOW = 4'h5;
localparam logic [3:0] ADDR_WINDOW_HIGH = 4'h6;
localparam logic [3:0] ADDR_ILFD_TARGET_LOW = 4'h7;
localparam logic [3:0] ADDR_ILFD_TARGET_HIGH = 4'h8;
localparam logic [3:0] ADDR_BAND_TARGET_LOW = 4'h9;
localparam logic [3:0] ADDR_BAND_TARGET_HIGH = 4'hA;
localparam logic [3:0] ADDR_COUNT_LOW = 4'hB;
localparam logic [3:0] ADDR_COUNT_HIGH = 4'hC;
localparam logic [3:0] ADDR_WAKE = 4'hD;
localparam logic [3:0] ADDR_STATE = 4'hE;
