* ------------------------------------------------------------------------------
* normal_mode.spice    selects tied for the carrier path
* ------------------------------------------------------------------------------
* Kit tie cells on VDDD hold SEL_NORM high and the other selects low.
XTN    sel_norm vddd 0 sg13g2_tiehi
XTP    sel_pos  vddd 0 sg13g2_tielo
XTM    sel_neg  vddd 0 sg13g2_tielo
XTZ    sel_zero vddd 0 sg13g2_tielo
