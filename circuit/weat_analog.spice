* weat analog: the analog blocks and the sign inverter, joined once
.subckt weat_analog VDDA VDDD VSS EN EN_ANALOG CAL T0 T1 T2 T3 T4 T5 T6 VOUT SIGN

xbias VDDA VSS EN PBIAS NBIAS NDAC weat_bias
xvtx VDDA VSS EN VT weat_vtx
xbuf VDDA VSS EN_ANALOG CAL VT VOUT VOUT SENSE PBIAS LA LB weat_buf
xdac VDDA VSS EN_ANALOG CAL NDAC T0 T1 T2 T3 T4 T5 T6 LA LB weat_dac

* sign of the preamplifier, on the logic supply
xsign SENSE VSS VSS VDDD VDDD SIGN sky130_fd_sc_hd__inv_1

.ends weat_analog
