localparam int TRIM_CODE_COLD = 1808;
localparam int TRIM_CODE_HOT = 2528;
localparam int CURVATURE = 1;
localparam int CURVATURE_SHIFT = 16;
localparam int DESIGN_GAIN = 8192;
