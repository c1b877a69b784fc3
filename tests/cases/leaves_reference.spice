.subckt dcopa vdd vss vddl en gate gb source drain out
XM1 drain gate source vss sg13_lv_nmos w=500u l=0.13u ng=200 m=1 as=95.75p ad=95p ps=581.6u pd=576u
XC2 source vss cap_cmim w=44.67u l=44.67u m=1
XCZ drain out cap_cmim w=20.6u l=20.6u m=1
XCD drain vss cap_cmim w=36.46u l=36.46u m=1
XCG gate vss cap_cmim w=23.04u l=23.04u m=1
XCV vdd vss cap_cmim w=57.68u l=57.68u m=4
XMH gate enb gb vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMHP gate en gb gb sg13_lv_pmos w=80u l=0.13u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XMIP enb en vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWG gate vss cparasitic C=100f
XWS source vss cparasitic C=40f
XWD drain vss cparasitic C=40f
XWB gb vss cparasitic C=20f
XWO out vss cparasitic C=30f
.ends

.subckt coarse_bank gate vss vdd c3 c2 c1 c0
XU0 gate n0 cap_cmim w=7.52u l=7.52u m=1
XS0 n0 c0 vss vss sg13_lv_nmos w=28u l=0.13u ng=8 m=1 as=6.37p ad=5.32p ps=38.64u pd=31.04u
XR0 n0 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU1A gate n1 cap_cmim w=7.52u l=7.52u m=1
XU1B gate n1 cap_cmim w=7.52u l=7.52u m=1
XS1 n1 c1 vss vss sg13_lv_nmos w=56u l=0.13u ng=16 m=1 as=11.69p ad=10.64p ps=69.68u pd=62.08u
XR1 n1 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU2A gate n2 cap_cmim w=7.52u l=7.52u m=1
XU2B gate n2 cap_cmim w=7.52u l=7.52u m=1
XU2C gate n2 cap_cmim w=7.52u l=7.52u m=1
XU2D gate n2 cap_cmim w=7.52u l=7.52u m=1
XS2 n2 c2 vss vss sg13_lv_nmos w=112u l=0.13u ng=32 m=1 as=22.33p ad=21.28p ps=131.8u pd=124.2u
XR2 n2 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU3A gate n3 cap_cmim w=7.52u l=7.52u m=1
XU3B gate n3 cap_cmim w=7.52u l=7.52u m=1
XU3C gate n3 cap_cmim w=7.52u l=7.52u m=1
XU3D gate n3 cap_cmim w=7.52u l=7.52u m=1
XU3E gate n3 cap_cmim w=7.52u l=7.52u m=1
XU3F gate n3 cap_cmim w=7.52u l=7.52u m=1
XU3G gate n3 cap_cmim w=7.52u l=7.52u m=1
XU3H gate n3 cap_cmim w=7.52u l=7.52u m=1
XS3 n3 c3 vss vss sg13_lv_nmos w=224u l=0.13u ng=64 m=1 as=43.61p ad=42.56p ps=255.9u pd=248.3u
XR3 n3 vdd vss rhigh w=0.5u l=60u m=1 b=0
.ends

.subckt fine_bank gate vss vdd f4 f3 f2 f1 f0
XU0 gate n0 cap_cmim w=1.75u l=1.75u m=1
XS0 n0 f0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR0 n0 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU1A gate n1 cap_cmim w=1.75u l=1.75u m=1
XU1B gate n1 cap_cmim w=1.75u l=1.75u m=1
XS1 n1 f1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XR1 n1 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU2 gate n2 cap_cmim w=1.75u l=1.75u m=4
XS2 n2 f2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XR2 n2 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU3 gate n3 cap_cmim w=1.75u l=1.75u m=8
XS3 n3 f3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 m=1 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XR3 n3 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU4 gate n4 cap_cmim w=1.75u l=1.75u m=16
XS4 n4 f4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16 m=1 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XR4 n4 vdd vss rhigh w=0.5u l=60u m=1 b=0
.ends

.subckt gate_bias vref vddl vss bias_en range gb nbias
XMIP enb bias_en vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN enb bias_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSR rin enb vref vref sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XSM refswitch enb vref vref sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XRR rin rep vss rppd w=1u l=75u m=1 b=0
XMR rep rep rs vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XRL rs vss vss rppd w=1u l=25u m=1 b=0
XSL rs range vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XPR rep enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRF rep gb vss rhigh w=0.5u l=50u m=1 b=0
XCF gb vss cap_cmim w=81.6u l=81.6u m=1
XSN refsupply range refswitch vref sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XRM refsupply sense vss rppd w=1u l=178u m=1 b=0
XMM sense nbias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPM nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPN nbias range vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA mirror sense common refsupply sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB nbias rs common refsupply sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC mirror mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD nbias mirror vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRT refsupply common vss rhigh w=0.5u l=110u m=1 b=0
XWX sense vss cparasitic C=20f
XWN nbias vss cparasitic C=50f
.ends

.subckt range_switch out tail vss vdd range nbias
XCF out vss cap_cmim w=36.46u l=36.46u m=1
XCS out nco cap_cmim w=23.75u l=23.75u m=1
XSC nco range vss vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
XRC nco vdd vss rhigh w=0.5u l=60u m=1 b=0
XST tail range vss vss sg13_lv_nmos w=1000u l=0.13u ng=200 m=1 as=191.5p ad=190p ps=1087u pd=1076u
XMT tail nbias vss vss sg13_lv_nmos w=560u l=0.5u ng=112 m=1 as=107.9p ad=106.4p ps=613.2u pd=602.6u
XCB tail vss cap_cmim w=81.6u l=81.6u m=1
.ends
