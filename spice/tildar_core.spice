* =============================================================================
* tildar_core.spice: Tildar analog core, blocks joined
* =============================================================================
* Separate supply pins per block group let a bench read each group's current.
* The logic's controls arrive as CMOS levels at vdd on the control pins.

.subckt tildar_core ref_in clk_out band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en cal_en preset_sel1 preset_sel0
+ vco_en bias_en fb16 fbq1 vdd_ana vdd_vco vdd_dig vdd_buf vss

* -----------------------------------------------------------------------------
* Reference path
* -----------------------------------------------------------------------------
xdoubler ref_in ref2 vdd_dig vss tildar_doubler
xpfd     ref2 fb up upb dn dnb vdd_dig vss tildar_pfd

* -----------------------------------------------------------------------------
* Pump, filter and bias
* -----------------------------------------------------------------------------
xcp   up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 track_en cp_en icp vpre_mid
+     vctrl vdd_ana vss tildar_cp
xlpf  vctrl cal_en preset_sel1 preset_sel0 vpre_lo vpre_mid vpre_hi ilpf
+     vdd_ana vss tildar_lpf
xbias bias_en icp ilpf vpre_lo vpre_mid vpre_hi vdd_ana vss tildar_bias

* -----------------------------------------------------------------------------
* Ring, dividers and output buffer
* -----------------------------------------------------------------------------
xvco    vctrl band3 band2 band1 band0 vco_en ringp ringn vdd_vco vss tildar_vco
xdiv    ringp vss fb fbq0 vdd_dig vss tildar_div4
xdiv16  fb vdd_dig fb16 fbq1 vdd_dig vss tildar_div4
xoutbuf ringn clk_out vdd_buf vss tildar_outbuf

* -----------------------------------------------------------------------------
* Wire load of every net between blocks
* -----------------------------------------------------------------------------
cw_ref_in      ref_in      vss {4*cwire}
cw_ref2        ref2        vss {4*cwire}
cw_fb          fb          vss {4*cwire}
cw_fbq0        fbq0        vss {4*cwire}
cw_up          up          vss {4*cwire}
cw_upb         upb         vss {4*cwire}
cw_dn          dn          vss {4*cwire}
cw_dnb         dnb         vss {4*cwire}
cw_vctrl       vctrl       vss {4*cwire}
cw_icp         icp         vss {4*cwire}
cw_ilpf        ilpf        vss {4*cwire}
cw_vpre_lo     vpre_lo     vss {4*cwire}
cw_vpre_mid    vpre_mid    vss {4*cwire}
cw_vpre_hi     vpre_hi     vss {4*cwire}
cw_ringp       ringp       vss {4*cwire}
cw_ringn       ringn       vss {4*cwire}
cw_clk_out     clk_out     vss {4*cwire}
cw_fb16        fb16        vss {4*cwire}
cw_fbq1        fbq1        vss {4*cwire}
cw_band3       band3       vss {4*cwire}
cw_band2       band2       vss {4*cwire}
cw_band1       band1       vss {4*cwire}
cw_band0       band0       vss {4*cwire}
cw_trim5       trim5       vss {4*cwire}
cw_trim4       trim4       vss {4*cwire}
cw_trim3       trim3       vss {4*cwire}
cw_trim2       trim2       vss {4*cwire}
cw_trim1       trim1       vss {4*cwire}
cw_trim0       trim0       vss {4*cwire}
cw_track_en    track_en    vss {4*cwire}
cw_cp_en       cp_en       vss {4*cwire}
cw_cal_en      cal_en      vss {4*cwire}
cw_preset_sel1 preset_sel1 vss {4*cwire}
cw_preset_sel0 preset_sel0 vss {4*cwire}
cw_vco_en      vco_en      vss {4*cwire}
cw_bias_en     bias_en     vss {4*cwire}

.ends tildar_core
