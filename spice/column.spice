.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WR D DB NBL_HOLD NBL_KICK SAE Q VDD VSS

* CELLS
xc0 bl blb WL0 VDD VSS bitcell
xc1 bl blb WL1 VDD VSS bitcell
xc2 bl blb WL2 VDD VSS bitcell
xc3 bl blb WL3 VDD VSS bitcell
xc4 bl blb WL4 VDD VSS bitcell
xc5 bl blb WL5 VDD VSS bitcell
xc6 bl blb WL6 VDD VSS bitcell
xc7 bl blb WL7 VDD VSS bitcell
xc8 bl blb WL8 VDD VSS bitcell
xc9 bl blb WL9 VDD VSS bitcell
xc10 bl blb WL10 VDD VSS bitcell
xc11 bl blb WL11 VDD VSS bitcell
xc12 bl blb WL12 VDD VSS bitcell
xc13 bl blb WL13 VDD VSS bitcell
xc14 bl blb WL14 VDD VSS bitcell
xc15 bl blb WL15 VDD VSS bitcell

* PERIPHERY
xpch bl blb PCH_B VDD precharge
xwd bl blb D DB WR NBL_HOLD NBL_KICK nbl VDD VSS write_driver
xsa bl blb SAE Q VDD VSS sense_amp
.ends column
