* weat top level: analog blocks, sign inverter and trim logic
.subckt weat_top VDDA VDDD VSS EN CLK VOUT READY

xbias VDDA VSS EN PBIAS NBIAS NDAC weat_bias
xvtx VDDA VSS EN VT weat_vtx
xbuf VDDA VSS EN_ANALOG CAL VT VOUT SENSE PBIAS LA LB weat_buf
xdac VDDA VSS EN_ANALOG CAL NDAC T0 T1 T2 T3 T4 T5 T6 LA LB weat_dac

* sign of the preamplifier, on the logic supply
xsign SENSE VSS VSS VDDD VDDD SIGN sky130_fd_sc_hd__inv_1

xctrl VDDD VSS CLK EN SIGN EN_ANALOG CAL T0 T1 T2 T3 T4 T5 T6 READY weat_ctrl

.ends weat_top
