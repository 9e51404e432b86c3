// Tank frequencies behind the fout model: the Verilog-A tank at tt (model bench, fitted on the
// extracted core)
localparam real TANK_LOW_GHZ  = 1.2097;
localparam real TANK_HIGH_GHZ = 2.3727;
