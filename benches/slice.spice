* INPUT BUFFERS
xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_cen cen_src 0 0 vdd vdd cen sky130_fd_sc_hd__buf_2
xbuf_wen wen_src 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xbuf_nbl_dis nbl_dis_src 0 0 vdd vdd nbl_dis sky130_fd_sc_hd__buf_2
xbuf_d d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbuf_db db_src 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
xbuf_a0 vdd 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xbuf_a1 vdd 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xbuf_high vdd 0 0 vdd vdd high0 sky130_fd_sc_hd__buf_2
xbuf_row_off vdd 0 0 vdd vdd row_off sky130_fd_sc_hd__buf_2

* CONTROL AND TIMER
xctl clk cen wen nbl_dis sae_t kick_t ret_t clkd pch_b wl_en sae wr nbl_hold nbl_kick open vdd 0 control
xtim clkd sae_t kick_t ret_t vdd 0 timer

* DECODER ROW
* Word 0: one predecode line from A[1:0], the A[3:2] line held high by a buffer.
xlow_nand a0 a1 low_b0 vdd 0 nand2
xlow_inv low_b0 low0 vdd 0 inverter
* LOW0: 3 NAND3 inputs x 2.9 fF + 10 fF, an estimate
cl_low0 low0 0 19f
xrow_nand low0 high0 wl_en row_b0 vdd 0 nand3
xwl_driver0 row_b0 wl0 vdd 0 wl_driver

* IDLE WORDLINES
xwl_driver1 row_off wl1 vdd 0 wl_driver
xwl_driver2 row_off wl2 vdd 0 wl_driver
xwl_driver3 row_off wl3 vdd 0 wl_driver
xwl_driver4 row_off wl4 vdd 0 wl_driver
xwl_driver5 row_off wl5 vdd 0 wl_driver
xwl_driver6 row_off wl6 vdd 0 wl_driver
xwl_driver7 row_off wl7 vdd 0 wl_driver
xwl_driver8 row_off wl8 vdd 0 wl_driver
xwl_driver9 row_off wl9 vdd 0 wl_driver
xwl_driver10 row_off wl10 vdd 0 wl_driver
xwl_driver11 row_off wl11 vdd 0 wl_driver
xwl_driver12 row_off wl12 vdd 0 wl_driver
xwl_driver13 row_off wl13 vdd 0 wl_driver
xwl_driver14 row_off wl14 vdd 0 wl_driver
xwl_driver15 row_off wl15 vdd 0 wl_driver

* COLUMN
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b wr d db nbl_hold nbl_kick sae q vdd 0 column
xq_load q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
cq_wire q 0 10f

.include slice_loads.spice
