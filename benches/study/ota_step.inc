* ---------------------------------------------------------------------------
* ota_step.inc: rendered ota in the charge-transfer network
* ---------------------------------------------------------------------------
* Study network: the switches are ideal resistors of 1.2 kOhm, two in each
* charge-transfer path (the 2.4 kOhm path limit), and the common mode is held
* by an ideal servo on cmfb. Neither stays in a signed-off block.
.include ../../cells/ota.spice

.param cs = 0.55p
.param ci = 1.83p
.param cp = 0.30p
.param cl = 0.248p
.param half = 0.8333

* supplies, reference current, enables
Vdd     vdd     0 {supply}
Iref    vdd     ibias 2u
Ven_b   en_bias 0 {supply}
Ven_a   en_amp  0 {supply}
Vcm     vcm     0 0.9

* clocks: rst and ph1 for 90 ns, then a 1 us ph2
Vph1    ph1     0 pwl(0 {supply} 90n {supply} 90.5n 0)
Vph2    ph2     0 pwl(0 0 100n 0 100.5n {supply})
Vrst    rst     0 pwl(0 {supply} 90n {supply} 90.5n 0)

* input and reference levels, alterable for the step sign
Vinp    vinp    0 {0.9 - half/2}
Vrfp    vrfp    0 {0.9 + half/2}
Vinn    vinn    0 {0.9 + half/2}
Vrfn    vrfn    0 {0.9 - half/2}

Xota vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota
Bcm cmfb 0 v=v(cmbias)+2*((v(outp)+v(outn))/2-0.9)

.model ideal sw vt=0.9 vh=0.05 ron=1.2k roff=1e13

* sampling and charge-transfer network, inp side
Cs_a    top_a   bot_a {cs}
S1a     bot_a   vinp  ph1 0 ideal
S2a     top_a   vsum  ph1 0 ideal
S3a     bot_a   vrfp  ph2 0 ideal
S4a     top_a   inp   ph2 0 ideal
Ci_a    outn    inp   {ci}
Cp_a    inp     0     {cp}
Cl_a    outn    0     {cl}
Sra     inp     vsum  rst 0 ideal
Soa     outn    vcm   rst 0 ideal

* sampling and charge-transfer network, inn side
Cs_b    top_b   bot_b {cs}
S1b     bot_b   vinn  ph1 0 ideal
S2b     top_b   vsum  ph1 0 ideal
S3b     bot_b   vrfn  ph2 0 ideal
S4b     top_b   inn   ph2 0 ideal
Ci_b    outp    inn   {ci}
Cp_b    inn     0     {cp}
Cl_b    outp    0     {cl}
Srb     inn     vsum  rst 0 ideal
Sob     outp    vcm   rst 0 ideal

.control
foreach sign rising falling
tran 0.1n 1100n
let vd = v(outp) - v(outn)
meas tran start find vd at=99n
meas tran at40 find vd at=140n
meas tran final find vd at=1099n
meas tran idd avg i(Vdd) from=1000n to=1099n
let error_pct = 100 * abs(at40 - final) / abs(final - start)
let idd_ua = -idd * 1e6
echo "$sign step"
print final error_pct idd_ua
alter Vinp dc = 1.31665
alter Vrfp dc = 0.48335
alter Vinn dc = 0.48335
alter Vrfn dc = 1.31665
end
.endc
