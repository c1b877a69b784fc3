* Device lines of the leaf netlists, written from build/xschem/*.spice (make netlists) with xschem's
* comment lines dropped. Written again whenever a schematic changes on purpose.
.subckt dcopa vdd vss vddl en gate gb source drain out
XM1 drain gate source vss sg13_lv_nmos w=500u l=0.13u ng=200 m=1 as=95.75p ad=95p ps=581.6u pd=576u
XMH gate enb gb vss sg13_lv_nmos w=120u l=0.13u ng=24 m=1 as=24.3p ad=22.8p ps=139.72u pd=129.12u
XMIP enb en vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN enb en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMHP gate hg gb gb sg13_lv_pmos w=80u l=0.13u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XRH1 en hg vss rhigh w=0.5u l=7.5u m=1 b=0
XRH2 hg vss vss rhigh w=0.5u l=30u m=1 b=0
XC2 source vss cap_cmim w=39.95u l=39.95u m=1
XCZ drain out cap_cmim w=24.03u l=24.03u m=1
XCD drain vdd cap_cmim w=55.33u l=55.33u m=1
XCG gate vss cap_cmim w=21.39u l=21.39u m=1
XCV vdd vss cap_cmim w=73u l=73u m=14
XCGB gb vss cap_cmim w=73u l=73u m=11
XCE enb vss cap_cmim w=36.46u l=36.46u m=1
XWG gate vss cparasitic C=100f
XWS source vss cparasitic C=40f
XWD drain vss cparasitic C=40f
XWB gb vss cparasitic C=20f
XWO out vss cparasitic C=30f
.ends
.subckt coarse_bank gate vss vdd c3 c2 c1 c0
XU0 gate n0 cap_cmim w=6.25u l=6.25u m=1
XS0 n0 c0 vss vss sg13_lv_nmos w=19.8u l=0.13u ng=8 m=1 as=4.5045p ad=3.762p ps=28.39u pd=22.84u
XR0 n0 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU1A gate n1 cap_cmim w=6.25u l=6.25u m=1
XU1B gate n1 cap_cmim w=6.25u l=6.25u m=1
XS1 n1 c1 vss vss sg13_lv_nmos w=39.6u l=0.13u ng=16 m=1 as=8.2665p ad=7.524p ps=51.23u pd=45.68u
XR1 n1 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU2A gate n2 cap_cmim w=6.25u l=6.25u m=1
XU2B gate n2 cap_cmim w=6.25u l=6.25u m=1
XU2C gate n2 cap_cmim w=6.25u l=6.25u m=1
XU2D gate n2 cap_cmim w=6.25u l=6.25u m=1
XS2 n2 c2 vss vss sg13_lv_nmos w=79.2u l=0.13u ng=32 m=1 as=15.7905p ad=15.048p ps=96.91u pd=91.36u
XR2 n2 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU3A gate n3 cap_cmim w=6.25u l=6.25u m=1
XU3B gate n3 cap_cmim w=6.25u l=6.25u m=1
XU3C gate n3 cap_cmim w=6.25u l=6.25u m=1
XU3D gate n3 cap_cmim w=6.25u l=6.25u m=1
XU3E gate n3 cap_cmim w=6.25u l=6.25u m=1
XU3F gate n3 cap_cmim w=6.25u l=6.25u m=1
XU3G gate n3 cap_cmim w=6.25u l=6.25u m=1
XU3H gate n3 cap_cmim w=6.25u l=6.25u m=1
XS3 n3 c3 vss vss sg13_lv_nmos w=158.4u l=0.13u ng=64 m=1 as=30.8385p ad=30.096p ps=188.27u pd=182.72u
XR3 n3 vdd vss rhigh w=0.5u l=60u m=1 b=0
.ends
.subckt fine_bank gate vss vdd f4 f3 f2 f1 f0
XU0 gate n0 cap_cmim w=1.43u l=1.43u m=1
XS0 n0 f0 vss vss sg13_lv_nmos w=0.67u l=0.13u ng=1 m=1 as=0.2278p ad=0.2278p ps=2.02u pd=2.02u
XR0 n0 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU1A gate n1 cap_cmim w=1.43u l=1.43u m=1
XU1B gate n1 cap_cmim w=1.43u l=1.43u m=1
XS1 n1 f1 vss vss sg13_lv_nmos w=1.34u l=0.13u ng=2 m=1 as=0.4556p ad=0.2546p ps=4.04u pd=2.1u
XR1 n1 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU2A gate n2 cap_cmim w=1.43u l=1.43u m=1
XU2B gate n2 cap_cmim w=1.43u l=1.43u m=1
XU2C gate n2 cap_cmim w=1.43u l=1.43u m=1
XU2D gate n2 cap_cmim w=1.43u l=1.43u m=1
XS2 n2 f2 vss vss sg13_lv_nmos w=2.68u l=0.13u ng=4 m=1 as=0.7102p ad=0.5092p ps=6.14u pd=4.2u
XR2 n2 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU3A gate n3 cap_cmim w=1.43u l=1.43u m=1
XU3B gate n3 cap_cmim w=1.43u l=1.43u m=1
XU3C gate n3 cap_cmim w=1.43u l=1.43u m=1
XU3D gate n3 cap_cmim w=1.43u l=1.43u m=1
XU3E gate n3 cap_cmim w=1.43u l=1.43u m=1
XU3F gate n3 cap_cmim w=1.43u l=1.43u m=1
XU3G gate n3 cap_cmim w=1.43u l=1.43u m=1
XU3H gate n3 cap_cmim w=1.43u l=1.43u m=1
XS3 n3 f3 vss vss sg13_lv_nmos w=5.36u l=0.13u ng=8 m=1 as=1.2194p ad=1.0184p ps=10.34u pd=8.4u
XR3 n3 vdd vss rhigh w=0.5u l=60u m=1 b=0
XU4A gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4B gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4C gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4D gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4E gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4F gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4G gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4H gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4I gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4J gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4K gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4L gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4M gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4N gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4O gate n4 cap_cmim w=1.43u l=1.43u m=1
XU4P gate n4 cap_cmim w=1.43u l=1.43u m=1
XS4 n4 f4 vss vss sg13_lv_nmos w=10.72u l=0.13u ng=16 m=1 as=2.2378p ad=2.0368p ps=18.74u pd=16.8u
XR4 n4 vdd vss rhigh w=0.5u l=60u m=1 b=0
.ends
.subckt gate_bias vref vddl vss bias_en range gb nbias
XMIP enb bias_en vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN enb bias_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSR rin enb vref vref sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XSM refswitch enb vref vref sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XRR rin rep vss rppd w=1u l=34u m=1 b=0
XMR rep rep rs vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XRL rs vss vss rppd w=1u l=14u m=1 b=0
XSL rs range vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XPR rep enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRF rep gb vss rhigh w=0.5u l=4.4u m=1 b=0
XCF gb vss cap_cmim w=57.7u l=57.7u m=2
XSN refsupply range refswitch vref sg13_lv_pmos w=20u l=0.13u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XRM refsupply sense vss rppd w=1u l=155u m=1 b=0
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
XCF out vss cap_cmim w=34.1u l=34.1u m=1
XCS out nco cap_cmim w=28.8u l=28.8u m=1
XSC nco range vss vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
XRC nco vdd vss rhigh w=0.5u l=60u m=1 b=0
XST tail range vss vss sg13_lv_nmos w=1000u l=0.13u ng=200 m=1 as=191.5p ad=190p ps=1087u pd=1076u
XMT tail nbias vss vss sg13_lv_nmos w=560u l=0.5u ng=112 m=1 as=107.9p ad=106.4p ps=613.2u pd=602.6u
XCB tail vss cap_cmim w=57.7u l=57.7u m=2
.ends
