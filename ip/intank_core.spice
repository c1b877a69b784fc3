* intank_core: the drawn core, five leaf cells around the oscillator transistor

.subckt intank_core vdd vss vddl vref bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 gate gb source tail drain out source_tank
xosc vdd vss vddl en_drive gate gb source drain out source_tank dcopa
xcoarse gate vss vdd coarse3 coarse2 coarse1 coarse0 coarse_bank
xfine gate vss vdd fine4 fine3 fine2 fine1 fine0 fine_bank
xbias vref vddl vss bias_en_drive range_drive gb nbias gate_bias
xrange out tail vss vdd range_drive nbias range_switch

* Input dividers
* vddl is the thin-oxide bound at fast_hot, so a gate held at vddl goes over it with any carrier
* or edge that couples onto its line. Every control pin therefore reaches its gates through a series
* rhigh with about 0.35 Mohm (two 60 um segments) to vss, which draws under 4 uA. The series resistor
* also filters the carrier that the long pin tracks pick up. range and bias_en take 1 um (3.3 kohm),
* which holds their high level 14 mV under the pin. The bank bits have their own dividers in
* coarse_bank and fine_bank.
xseries_range range range_drive vss rhigh w=0.5u l=1u m=1 b=0
xshunt_range range_drive range_tap vss rhigh w=0.5u l=60u m=1 b=0
xreturn_range range_tap vss vss rhigh w=0.5u l=60u m=1 b=0
xseries_bias_en bias_en bias_en_drive vss rhigh w=0.5u l=1u m=1 b=0
xshunt_bias_en bias_en_drive bias_en_tap vss rhigh w=0.5u l=60u m=1 b=0
xreturn_bias_en bias_en_tap vss vss rhigh w=0.5u l=60u m=1 b=0
* en's shunt is the hold PMOS's gate divider in dcopa (RH1 over RH2, about 105 kohm)
xseries_en en en_drive vss rhigh w=0.5u l=1u m=1 b=0
.ends intank_core
