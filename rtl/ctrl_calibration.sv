// Gain trim constants shared by the control logic and its benches.
package ctrl_calibration;

  // The trim sets icp = TRIM_GAIN * N / (high-tap count - low-tap count) - ICP_OFFSET, which
  // centres the crossover over the corners' gain spread.
  localparam int TRIM_WINDOW = 64;   // reference cycles of each tap count
  localparam int TRIM_GAIN   = 174;
  localparam int ICP_OFFSET  = 9;    // Icp = Iref (code + 9) / 5

endpackage
