Rn against int1's R1 lines, kit rppd mismatch
* Rn as in the tuner: four strings of sixteen segments, 0.5 um by 16.14 um
* R1D and R1A as in the ladder: twelve segments each, 0.5 um by 17.98 um
Vdd vdd 0 {vdd}

* RN, SOURCE AT VREF2
Vrn rn 0 0.2112
Vrnsense rn src 0
Xrna1 src rna1 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna2 rna1 rna2 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna3 rna2 rna3 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna4 rna3 rna4 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna5 rna4 rna5 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna6 rna5 rna6 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna7 rna6 rna7 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna8 rna7 rna8 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna9 rna8 rna9 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna10 rna9 rna10 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna11 rna10 rna11 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna12 rna11 rna12 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna13 rna12 rna13 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna14 rna13 rna14 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna15 rna14 rna15 0 rppd w=0.5u l=16.14u b=0 m=1
Xrna16 rna15 0 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb1 src rnb1 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb2 rnb1 rnb2 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb3 rnb2 rnb3 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb4 rnb3 rnb4 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb5 rnb4 rnb5 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb6 rnb5 rnb6 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb7 rnb6 rnb7 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb8 rnb7 rnb8 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb9 rnb8 rnb9 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb10 rnb9 rnb10 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb11 rnb10 rnb11 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb12 rnb11 rnb12 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb13 rnb12 rnb13 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb14 rnb13 rnb14 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb15 rnb14 rnb15 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnb16 rnb15 0 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc1 src rnc1 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc2 rnc1 rnc2 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc3 rnc2 rnc3 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc4 rnc3 rnc4 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc5 rnc4 rnc5 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc6 rnc5 rnc6 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc7 rnc6 rnc7 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc8 rnc7 rnc8 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc9 rnc8 rnc9 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc10 rnc9 rnc10 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc11 rnc10 rnc11 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc12 rnc11 rnc12 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc13 rnc12 rnc13 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc14 rnc13 rnc14 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc15 rnc14 rnc15 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnc16 rnc15 0 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd1 src rnd1 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd2 rnd1 rnd2 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd3 rnd2 rnd3 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd4 rnd3 rnd4 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd5 rnd4 rnd5 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd6 rnd5 rnd6 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd7 rnd6 rnd7 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd8 rnd7 rnd8 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd9 rnd8 rnd9 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd10 rnd9 rnd10 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd11 rnd10 rnd11 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd12 rnd11 rnd12 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd13 rnd12 rnd13 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd14 rnd13 rnd14 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd15 rnd14 rnd15 0 rppd w=0.5u l=16.14u b=0 m=1
Xrnd16 rnd15 0 0 rppd w=0.5u l=16.14u b=0 m=1

* R1 LINES OF INT1, OUTPUT SIDE 50 MV ABOVE THE VIRTUAL GROUND
Vo1 o1 0 0.65
Va a 0 0.65
Vvg vg1 0 0.6
Vr1dsense o1 r1d_0 0
Xr1ds0 r1d_0 r1d_1 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds1 r1d_1 r1d_2 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds2 r1d_2 r1d_3 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds3 r1d_3 r1d_4 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds4 r1d_4 r1d_5 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds5 r1d_5 r1d_6 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds6 r1d_6 r1d_7 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds7 r1d_7 r1d_8 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds8 r1d_8 r1d_9 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds9 r1d_9 r1d_10 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds10 r1d_10 r1d_11 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1ds11 r1d_11 vg1 0 rppd w=0.5u l=17.98u b=0 m=1
Vr1asense a r1a_0 0
Xr1as0 r1a_0 r1a_1 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as1 r1a_1 r1a_2 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as2 r1a_2 r1a_3 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as3 r1a_3 r1a_4 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as4 r1a_4 r1a_5 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as5 r1a_5 r1a_6 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as6 r1a_6 r1a_7 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as7 r1a_7 r1a_8 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as8 r1a_8 r1a_9 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as9 r1a_9 r1a_10 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as10 r1a_10 r1a_11 0 rppd w=0.5u l=17.98u b=0 m=1
Xr1as11 r1a_11 vg1 0 rppd w=0.5u l=17.98u b=0 m=1

* NOMINAL SEGMENTS
* mm_ok=0 takes these two out of the draw, so the ratio is held against the same corner's nominal.
Vnn nn 0 0.2112
Xnn nn 0 0 rppd w=0.5u l=16.14u b=0 m=1 mm_ok=0
Vn1 n1 0 0.65
Xn1 n1 vg1 0 rppd w=0.5u l=17.98u b=0 m=1 mm_ok=0

.control
op
let rn = 0.2112 / i(vrnsense)
let r1d = 0.05 / i(vr1dsense)
let r1a = 0.05 / i(vr1asense)
let rn_nominal = 4 * 0.2112 / -i(vnn)
let r1_nominal = 12 * 0.05 / -i(vn1)
let rn_pct = (rn / rn_nominal - 1) * 100
let r1d_pct = (r1d / r1_nominal - 1) * 100
let r1a_pct = (r1a / r1_nominal - 1) * 100
let rn_r1d_pct = ((rn / r1d) / (rn_nominal / r1_nominal) - 1) * 100
let rn_r1a_pct = ((rn / r1a) / (rn_nominal / r1_nominal) - 1) * 100
let rn_r1_pct = ((rn / ((r1d + r1a) / 2)) / (rn_nominal / r1_nominal) - 1) * 100
let rn_kohm = rn / 1000
let r1_kohm = (r1d + r1a) / 2000
let rn_nominal_kohm = rn_nominal / 1000
let r1_nominal_kohm = r1_nominal / 1000
print rn_kohm r1_kohm rn_nominal_kohm r1_nominal_kohm rn_pct r1d_pct r1a_pct rn_r1d_pct rn_r1a_pct rn_r1_pct
.endc
.end
