opamp input noise
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS STAND-IN
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd nbias dc 5u
XMB nbias nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vpd pd 0 dc 0

* OPEN LOOP, DC FEEDBACK THROUGH A LARGE INDUCTOR
Vin vin vcm dc 0 ac 1
Xa out inp inn nbias pd vdd 0 opamp
Rinp vin inp 100
Lfb out inn 1e6
Cin inn 0 1
Rload out vcm 25k
Cload out 0 0.5p

.control
* the specification reads noise at 85 C on the typical corner
option temp=85
op
echo "vgs_bias_85c = $&v(nbias)"
noise v(out) Vin dec 20 1k 250k
display
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
setplot previous
let en = inoise_spectrum*1e9
let en_1k_nv = en[0]
let en_10k_nv = en[20]
let en_100k_nv = en[40]
echo "en_1k_nv = $&en_1k_nv"
echo "en_10k_nv = $&en_10k_nv"
echo "en_100k_nv = $&en_100k_nv"
.endc
.end
