* intank_core: the drawn core, five leaf cells around the oscillator transistor

.subckt intank_core vdd vss vddl vref bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 gate gb source tail drain out source_tank
xosc vdd vss vddl en gate gb source drain out source_tank dcopa
xcoarse gate vss vdd coarse3 coarse2 coarse1 coarse0 coarse_bank
xfine gate vss vdd fine4 fine3 fine2 fine1 fine0 fine_bank
xbias vref vddl vss bias_en range gb nbias gate_bias
xrange out tail vss vdd range nbias range_switch
.ends intank_core
