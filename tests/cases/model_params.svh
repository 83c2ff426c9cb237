// known parameters for the model's tests
localparam real VBE0 = 0.72;
localparam real VG0 = 1.1;
localparam real ETA_M = 5.0;
localparam real DVBE_N = 1.015;
localparam real DVBE_N_TC = 4.0e-5;
localparam real VOS = 0.5e-3;
localparam real VOS_TC = 2.0e-6;
localparam real RATIO_TAP0 = 8.75;
localparam real RATIO_STEP = 0.0625;
localparam real LINE_SLOPE = 1.0e-3;
localparam real VDDA_REF = 3.3;
localparam real VDDA_START = 2.0;
localparam real STARTUP_NS = 20000.0;
