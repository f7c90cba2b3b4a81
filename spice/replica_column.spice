.subckt replica_column RWL PCH_B WR NBL_HOLD NBL_KICK RBL WBL VDD VSS

* REPLICA CELLS
xc0 RBL WBL RWL VDD VSS replica_cell
xc1 RBL WBL RWL VDD VSS replica_cell
xc2 RBL WBL RWL VDD VSS replica_cell
xc3 RBL WBL RWL VDD VSS replica_cell

* IDLE CELLS
xc4 RBL WBL VSS VDD VSS bitcell
xc5 RBL WBL VSS VDD VSS bitcell
xc6 RBL WBL VSS VDD VSS bitcell
xc7 RBL WBL VSS VDD VSS bitcell
xc8 RBL WBL VSS VDD VSS bitcell
xc9 RBL WBL VSS VDD VSS bitcell
xc10 RBL WBL VSS VDD VSS bitcell
xc11 RBL WBL VSS VDD VSS bitcell
xc12 RBL WBL VSS VDD VSS bitcell
xc13 RBL WBL VSS VDD VSS bitcell
xc14 RBL WBL VSS VDD VSS bitcell
xc15 RBL WBL VSS VDD VSS bitcell

* PERIPHERY
* D high and DB low, so that WR discharges WBL. SAE low, and Q left open.
xpch RBL WBL PCH_B VDD precharge
xwd RBL WBL VDD VSS WR NBL_HOLD NBL_KICK nbl VDD VSS write_driver
xsa RBL WBL VSS q VDD VSS sense_amp
.ends replica_column
