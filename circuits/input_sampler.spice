* first track-and-hold
.subckt input_sampler vin vcal cal_sel cal_sel_b phi1 phi1_b phi1e phi2 phi2_b vhold y vdd vss

* signal leg of the mux
XMSN vin cal_sel_b a vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=46.40 as=46.40 pd=320.58 ps=320.58 nf=1 $ carries the tone, sized with M1 for the resistance change at ss
XMSP vin cal_sel a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6 nf=1 $ flattens the top of the range only, little help below 0.4 V

* calibration leg of the mux
XMCN vcal cal_sel a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 nf=1 $ dc level, so small
XMCP vcal cal_sel_b a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 nf=1

* input switch and its dummy
XM1 a phi1 x vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 nf=1 $ lvt for overdrive at 0.55 V, 192 um with the mux for a 12 ohm change at ss_hot
XMD x phi1_b x vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 nf=1 $ half of M1 takes back the charge M1 dumps on x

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
