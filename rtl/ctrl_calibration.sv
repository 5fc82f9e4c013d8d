// Band search and gain trim constants shared by the control logic and its benches.
package ctrl_calibration;

  // The trim sets icp = TRIM_GAIN * N / (high-tap count - low-tap count) - ICP_OFFSET, which
  // centres the crossover over the corners' gain spread.
  localparam int TRIM_WINDOW = 64;   // reference cycles of each tap count
  localparam int TRIM_GAIN   = 174;
  localparam int ICP_OFFSET  = 9;    // Icp = Iref (code + 9) / 5

  // The search keeps the faster of the two bands around the target unless the slower one
  // counts nearer by more than BAND_TIE. The faster band locks lower in vctrl, which leaves
  // room for a falling supply, below a pump compliance that falls with it.
  localparam int BAND_TIE = 2;

endpackage
