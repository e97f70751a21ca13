localparam int TRIM_CODE_COLD = 1888;
localparam int TRIM_CODE_HOT = 2608;
localparam int CURVATURE = 1;
localparam int CURVATURE_SHIFT = 16;
