* BVD output network
.subckt output_network COLP COLN MIDP MIDN CASBP CASBN AUXMIDP AUXMIDN AUXCB EP EN EMID AUXEP AUXEN OUTP OUTN EAM_BIAS IB_TAIL IB_OUT VCC_OUT VCC_FE GND

* terminate the collectors
xrbtp VCC_OUT COLP GND rppd w=40u l=4.35u b=0 ; 30 ohm, 40 um wide for 51 mA held overdrive
xrbtn VCC_OUT COLN GND rppd w=40u l=2.17u b=0 ; 15 ohm, OUTN drives only its pad, so its cascode keeps room at the PAM4 peak

* damp the bond-wire section
xrsp COLP OUTP GND rppd w=20u l=0.65u b=0 ; 12 ohm, bond-wire peaking near 2 dB
xrsn COLN OUTN GND rppd w=20u l=0.65u b=0 ; same as xrsp

* add the pad estimates
cpadp OUTP GND 40f ; estimated pad load, no pad cell chosen yet
cpadn OUTN GND 40f ; estimated pad load, no pad cell chosen yet

* load the auxiliary pair
xrap VA CASBP GND rppd w=20u l=3.35u b=0 ; 47 ohm, cascode base rests 0.33 V below VA
xran VA CASBN GND rppd w=20u l=3.35u b=0 ; same as xrap
xcap VA CASBP cap_cmim w=12u l=12u ; 216 fF, set on the release transient of a held overdrive
xcan VA CASBN cap_cmim w=12u l=12u ; same as xcap

* offset OUTN's cascode base
* A cut-off OUTN cascode has about 0.1 V more room than OUTP's, whose collector rises with the
* photocurrent, so the OUTN cascode base sits lower and its main device gets that room.
xrcn CASBN GND GND rppd w=2u l=33u b=0 ; 4.3 kohm, about 0.6 mA, 30 mV more across R_A than on OUTP

* drop VCC_OUT to VA
xrva VCC_OUT VA GND rppd w=40u l=3.96u b=0 ; 27.5 ohm, 0.41 V with the 14 mA auxiliary current and the OUTN offset
xcva VA GND cap_cmim w=50u l=50u ; 3.75 pF

* bias the auxiliary cascodes
* A 2 mA drop keeps the beta spread of the auxiliary cascode base current under 10 mV.
xrcb VCC_OUT AUXCB GND rppd w=4u l=5.3u b=0 ; 362 ohm, with the base currents 0.78 V below VCC_OUT
xccb AUXCB GND cap_cmim w=30u l=30u ; 1.35 pF, AC ground for the common-base devices

* mirror IB_OUT into the keep-alive and AUXCB sinks
xmo0 IB_OUT IB_OUT GND GND sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=3p pd=14u ps=14u ; 100 uA reference near 1.05 V
xmkp MIDP IB_OUT GND GND sg13_hv_nmos w=35u l=1u ng=7 ad=10p as=10p pd=42u ps=42u ; 0.35 mA keep-alive
xmkn MIDN IB_OUT GND GND sg13_hv_nmos w=35u l=1u ng=7 ad=10p as=10p pd=42u ps=42u ; same as xmkp
xmkap AUXMIDP IB_OUT GND GND sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=3p pd=14u ps=14u ; 0.1 mA, holds the auxiliary middle nodes
xmkan AUXMIDN IB_OUT GND GND sg13_hv_nmos w=10u l=1u ng=2 ad=3p as=3p pd=14u ps=14u ; same as xmkap
xmcb AUXCB IB_OUT GND GND sg13_hv_nmos w=200u l=1u ng=40 ad=60p as=60p pd=280u ps=280u ; 2 mA

* turn IB_TAIL around
* The MIM on the IB_TAIL input shunts the ripple that the bias output's drain-to-well
* capacitance injects above a few tens of MHz. The tail copies IB_TAIL about 230 times, so the
* copying gate is filtered as well. The bias output's own VCC_FE sensitivity then stays off the tail
* above about 1 MHz.
xctin IB_TAIL GND cap_cmim w=81.6u l=81.6u ; 10 pF, pole near 30 MHz with the diode
xmt0 IB_TAIL IB_TAIL GND GND sg13_hv_nmos w=20u l=1u ng=4 ad=6p as=6p pd=28u ps=28u ; 200 uA reference near 1.05 V
xrtg IB_TAIL tgate GND rhigh w=0.5u l=73u b=0 ; 237 kohm at tt, no DC current through it
xctg tgate GND cap_cmim w=25.8u l=25.8u ; 1 pF, pole near 0.7 MHz, settled within 2 us of a start from zero
xmt1 tref tgate GND GND sg13_hv_nmos w=48.5u l=1u ng=10 ad=14.6p as=14.6p pd=68u ps=68u ; 0.485 mA, sets I_T x R_BT at 1.34 V
xmp0 tref tref VCC_OUT VCC_OUT sg13_hv_pmos w=80u l=1u ng=10 ad=24p as=24p pd=100u ps=100u ; wide for low VSG
xmp1 tdiode tref VCC_OUT VCC_OUT sg13_hv_pmos w=176u l=1u ng=22 ad=53p as=53p pd=220u ps=220u ; 2.2 times xmp0, 1.15 mA

* set the tail reference
xrcol tdiode tcoll GND rppd w=2u l=7.4u b=0 ; 1 kohm, reference VCE near 0.55 V heats it as much as a tail device
xqref tcoll tbref eref GND npn13G2 Nx=1 ; 1.15 mA, the tail density
xrbref tbase tbref GND rppd w=1u l=19.7u b=0 ; 5.2 kohm, 52 times the filter resistor, so that the base currents drop the same
xrref eref GND GND rppd w=2.3u l=0.5u b=0 ; 87 ohm, 0.10 V like the tail emitters
xrhelp_collector VCC_FE thelp GND rppd w=1u l=7.4u b=0 ; 2 kohm, keeps the helper under 1.6 V VCE at ff
xqhelp thelp tdiode tbase GND npn13G2 Nx=1 selft=0 ; beta helper
xrhelp tbase GND GND rppd w=1u l=85u b=0 ; 22 kohm, 50 uA minimum helper current
xctb tbase GND cap_cmim w=30u l=30u ; 1.35 pF

* filter the tail bias
* The 30 pF sits behind 100 ohm so that the helper does not ring with it.
xrtf tbase tbias GND rppd w=2u l=0.5u b=0 ; 100 ohm
xctf1 tbias GND cap_cmim w=100u l=100u ; 15 pF
xctf2 tbias GND cap_cmim w=100u l=100u ; 15 pF

* sink the BVD tails, one a side
xqt1a EN tbias et1a GND npn13G2 Nx=10 ; 11.5 mA, 1.15 mA a stripe keeps 0.4 V VCE out of the knee
xqt1b EN tbias et1b GND npn13G2 Nx=10 ; same as xqt1a
xrt1a et1a GND GND rppd w=23u l=0.5u b=0 ; 8.7 ohm, 0.10 V
xrt1b et1b GND GND rppd w=23u l=0.5u b=0 ; same as xrt1a
xqt2a EP tbias et2a GND npn13G2 Nx=10 ; same as xqt1a
xqt2b EP tbias et2b GND npn13G2 Nx=10 ; same as xqt1a
xrt2a et2a GND GND rppd w=23u l=0.5u b=0 ; same as xrt1a
xrt2b et2b GND GND rppd w=23u l=0.5u b=0 ; same as xrt1a

* sink the auxiliary tails, one a side
xqta1 AUXEN tbias eta1 GND npn13G2 Nx=6 ; 7 mA, same density as the BVD tails
xrta1 eta1 GND GND rppd w=20u l=0.83u b=0 ; 14.3 ohm, 0.10 V
xqta2 AUXEP tbias eta2 GND npn13G2 Nx=6 ; same as xqta1
xrta2 eta2 GND GND rppd w=20u l=0.83u b=0 ; same as xrta1

* slow the emitters' common dip
* On the release of a held overdrive both emitters follow the falling base before the other side
* conducts, and the cut-off middle node is still at its held level. The MIM returns to ground, because
* every common-mode charge it takes at a PAM4 transition comes out of both collectors.
xcem EMID GND cap_cmim w=14u l=14u ; 0.3 pF, the smallest that keeps the release under 1.6 V

* decouple the supplies
xcdo1 VCC_OUT GND cap_cmim w=50u l=50u ; 3.75 pF each
xcdo2 VCC_OUT GND cap_cmim w=50u l=50u ; same as xcdo1
xcde1 EAM_BIAS GND cap_cmim w=50u l=50u ; MIM only on EAM_BIAS, it can reach 6 V
xcde2 EAM_BIAS GND cap_cmim w=50u l=50u ; same as xcde1

* add the wiring between core and network
cwcp COLP GND 10f ; estimated wire load
cwcn COLN GND 10f ; estimated wire load
cwbp CASBP GND 5f ; estimated wire load
cwbn CASBN GND 5f ; estimated wire load
cwep EP GND 5f ; estimated wire load
cwen EN GND 5f ; estimated wire load
cwem EMID GND 3f ; estimated wire load
cwaep AUXEP GND 3f ; estimated wire load
cwaen AUXEN GND 3f ; estimated wire load
.ends output_network
