* HOIST-stim drawn core: unit array and pre-bias replica
.subckt hoist_core vdda vss vbp vbc on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6 pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 iarr
Xarray vdda vss vbp vbc on_h0 on_h1 on_h2 on_h3 on_h4 on_h5 on_h6 on_hb0 on_hb1 on_hb2 on_hb3 on_hb4 on_hb5 on_hb6 iarr hoist_array
Xprebias vdda vss vbp vbc pre_h0 pre_h1 pre_h2 pre_hb0 pre_hb1 pre_hb2 hoist_prebias
.ends hoist_core
