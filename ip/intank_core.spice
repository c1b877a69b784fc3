* intank_core: the drawn core, five leaf cells around the oscillator transistor

.subckt intank_core vdd vss vddl vref bias_en en range c3 c2 c1 c0 f4 f3 f2 f1 f0 gate gb source tail drain out source_tank
xosc vdd vss vddl en gate gb source drain out source_tank dcopa
xcoarse gate vss vdd c3 c2 c1 c0 coarse_bank
xfine gate vss vdd f4 f3 f2 f1 f0 fine_bank
xbias vref vddl vss bias_en range gb nbias gate_bias
xrange out tail vss vdd range nbias range_switch
.ends intank_core
