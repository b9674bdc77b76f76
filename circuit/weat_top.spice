* weat top level: analog blocks, trim logic and the buffers between them
.subckt weat_top VDDA VDDD VSS EN CLK VOUT READY

xanalog VDDA VDDD VSS EN EN_ANALOG CAL FILT EQ T0 T1 T2 T3 T4 T5 T6 VOUT SIGN weat_analog

* logic outputs that enter an analog block
xbuf_en_analog EN_ANALOG_LOGIC VSS VSS VDDD VDDD EN_ANALOG sky130_fd_sc_hd__buf_1
xbuf_cal CAL_LOGIC VSS VSS VDDD VDDD CAL sky130_fd_sc_hd__buf_1
xbuf_filt FILT_LOGIC VSS VSS VDDD VDDD FILT sky130_fd_sc_hd__buf_1
xbuf_eq EQ_LOGIC VSS VSS VDDD VDDD EQ sky130_fd_sc_hd__buf_1
xbuf_t0 T0_LOGIC VSS VSS VDDD VDDD T0 sky130_fd_sc_hd__buf_1
xbuf_t1 T1_LOGIC VSS VSS VDDD VDDD T1 sky130_fd_sc_hd__buf_1
xbuf_t2 T2_LOGIC VSS VSS VDDD VDDD T2 sky130_fd_sc_hd__buf_1
xbuf_t3 T3_LOGIC VSS VSS VDDD VDDD T3 sky130_fd_sc_hd__buf_1
xbuf_t4 T4_LOGIC VSS VSS VDDD VDDD T4 sky130_fd_sc_hd__buf_1
xbuf_t5 T5_LOGIC VSS VSS VDDD VDDD T5 sky130_fd_sc_hd__buf_1
xbuf_t6 T6_LOGIC VSS VSS VDDD VDDD T6 sky130_fd_sc_hd__buf_1

xctrl VDDD VSS CLK EN SIGN EN_ANALOG_LOGIC CAL_LOGIC FILT_LOGIC EQ_LOGIC T0_LOGIC T1_LOGIC T2_LOGIC T3_LOGIC T4_LOGIC T5_LOGIC T6_LOGIC
+ READY weat_ctrl

* wire loads from the logic to its buffers, and of the clock and READY across the logic
cw_en_analog_logic EN_ANALOG_LOGIC VSS 2f
cw_cal_logic CAL_LOGIC VSS 2f
cw_filt_logic FILT_LOGIC VSS 2f
cw_eq_logic EQ_LOGIC VSS 2f
cw_t0_logic T0_LOGIC VSS 2f
cw_t1_logic T1_LOGIC VSS 2f
cw_t2_logic T2_LOGIC VSS 2f
cw_t3_logic T3_LOGIC VSS 2f
cw_t4_logic T4_LOGIC VSS 2f
cw_t5_logic T5_LOGIC VSS 2f
cw_t6_logic T6_LOGIC VSS 2f
cw_clk CLK VSS 10f
cw_ready READY VSS 5f

.ends weat_top
