* first track-and-hold
.subckt input_sampler vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold x y vdd vss

* signal leg of the mux
XMSN vin cal_sel_b a vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=15.84 as=15.84 pd=99.84 ps=99.84 nf=1 $ carries the tone; 96 um in 8 um fingers, wider adds more junction distortion on a than it removes in resistance change
XMSP vin cal_sel a vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=5.80 as=5.80 pd=41.60 ps=41.60 nf=1 $ flattens the top of the range only, little help below 0.4 V

* calibration leg of the mux
XMCN vcal cal_sel a vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ dc level, but x must reach it from vhold in a 2.7 ns track phase at ss_hot; 4 um left 6 mV
XMCP vcal cal_sel_b a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=1.16 pd=8.32 ps=8.32 nf=1 $ little help at 0.35 V, kept as the mux's other half

* input switch and its dummy
XM1 a phi1 x vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 ad=21.12 as=21.12 pd=133.12 ps=133.12 nf=1 $ lvt for overdrive at 0.55 V; 128 um in 8 um fingers, the junction HD2 through the 200 ohm source rose past the resistance HD2 at 192 um
XMD x phi1_b x vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=10.56 as=10.56 pd=66.56 ps=66.56 nf=1 $ half of M1 takes back the charge M1 dumps on x

* bottom-plate switch
XM2 y phi1e vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1 $ about 25 ohm in series with C1, little junction on y

* hold switch to vhold
XM3N x phi2 vhold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ settles x to vhold in well under 1 ns
XM3P x phi2_b vhold vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1 $ vhold reaches 1.1 V at ff_hot

* sampling capacitor, top plate on y
XC1_1 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ eight 53 fF units, 0.42 pF typical and under 0.5 pF at cap high
XC1_2 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1_3 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1_4 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1_5 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1_6 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1_7 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1_8 y x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends input_sampler
