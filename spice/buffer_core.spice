* buffer_core: the five leaves wired, the block that is drawn
.subckt buffer_core inp inn out iref vdd vss vdd_aux vss_aux vss_sink
xbias vdd iref pbias bias_mirror
xpair vdd vss inp inn pbias mirror stage1 input_pair
xstage vdd vss stage1 pbias out vss_sink miller second_stage
xcharge vdd vss vdd_aux mirror pbias out up_gate down_gate miller charge_comparator
xdischarge vdd vss vss_aux mirror pbias out down_gate up_gate discharge_comparator
.ends buffer_core
