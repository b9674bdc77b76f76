* weat analog: the analog blocks and the sign inverter, joined once
.subckt weat_analog VDDA VDDD VSS EN EN_ANALOG CAL FILT EQ T0 T1 T2 T3 T4 T5 T6 VOUT SIGN

xbias VDDA VSS EN PBIAS NBIAS NDAC VCAS weat_bias
xvtx VDDA VSS EN VT weat_vtx
xbuf VDDA VSS EN_ANALOG CAL FILT EQ VT VOUT VOUT SENSE SIGN PBIAS LA LB weat_buf
xdac VDDA VSS EN_ANALOG CAL NDAC VCAS T0 T1 T2 T3 T4 T5 T6 LA LB weat_dac

* sign of the preamplifier, on the logic supply
xsign SENSE VSS VSS VDDD VDDD SIGN sky130_fd_sc_hd__inv_1

* wire loads between blocks, from a floorplan of about 250 by 150 um
cw_vt VT VSS 10f
cw_pbias PBIAS VSS 8f
cw_nbias NBIAS VSS 1f
cw_ndac NDAC VSS 6f
cw_vcas VCAS VSS 6f
cw_la LA VSS 5f
cw_lb LB VSS 5f
cw_vout VOUT VSS 5f
cw_sense SENSE VSS 2f
cw_sign SIGN VSS 3f
cw_en EN VSS 15f
cw_en_analog EN_ANALOG VSS 10f
cw_cal CAL VSS 12f
cw_filt FILT VSS 10f
cw_eq EQ VSS 10f
cw_t0 T0 VSS 8f
cw_t1 T1 VSS 8f
cw_t2 T2 VSS 8f
cw_t3 T3 VSS 8f
cw_t4 T4 VSS 8f
cw_t5 T5 VSS 8f
cw_t6 T6 VSS 8f

.ends weat_analog
