* buffer_core_high: the five upper leaves wired, the block that is drawn
.subckt buffer_core_high inp inn out iref vdd vss vdd_aux vss_aux vdd_source
xbias vss iref nbias bias_mirror_high
xpair vdd vss inp inn nbias mirror stage1 input_pair_high
xstage vdd vss vdd_source stage1 nbias out miller second_stage_high
xcharge vdd vss vdd_aux mirror nbias out up_gate down_gate charge_comparator_high
xdischarge vdd vss vss_aux mirror nbias out down_gate up_gate miller discharge_comparator_high
.ends buffer_core_high
