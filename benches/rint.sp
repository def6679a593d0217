R end to end at the reference levels, for the slowest coarse autozero ramp

* each copy from a reference to the summing end, held at VCM
VREFP refp 0 1.15
VREFN refn 0 0.65
VSUMP sump 0 0.9
VSUMN sumn 0 0.9
XRP refp sump 0 cdc_rint
XRN refn sumn 0 cdc_rint

.control
op
let r_refp_mohm = 0.25/abs(i(vsump))/1e6
let r_refn_mohm = 0.25/abs(i(vsumn))/1e6
print r_refp_mohm r_refn_mohm
.endc
.end
