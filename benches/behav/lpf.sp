* Behavioural stand-in for lpf (loop development only): ideal R and C of the same values, ideal preset switches.
.subckt lpf vcp preset1 preset0 vlo vmid vhi ref vctrl
.param r1=25.6k c1=25p c2=1.6p r3=30k c3=0.5p
r1 vcp nz {r1}
c1 nz ref {c1}
c2 vcp ref {c2}
r3 vcp vctrl {r3}
c3 vctrl ref {c3}
* preset: 01 vlo, 10 vmid, 11 vhi on both vcp and vctrl
bsel vsel 0 v = (v(preset1)>0.6 ? (v(preset0)>0.6 ? v(vhi) : v(vmid)) : v(vlo))
ben pen 0 v = (v(preset1)>0.6 || v(preset0)>0.6) ? 1 : 0
s1 vcp vsel pen 0 swp
s2 vctrl vsel pen 0 swp
s3 nz vsel pen 0 swp
.model swp sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
.ends lpf
