* Candidate transconductors for the oscillator core, swapped in for its pair XMN1/XMN2 and
* sources XMSP/XMSN by benches/blocks/loop_gain.py (benches/core_ac.py, Transconductor).
* Ports: vdd vss outp outn gp gn pb. Cross-coupled inside: the devices on outp are driven by
* gn, those on outn by gp. pb is the core's PMOS bias node, the diode XMB4 (5/0.26 um,
* about 93 uA at tt). Fingers are 5 um as in the core; as/ad/ps/pd as the kit symbol gives them.

* gm_inv_tail: the first cut, CMOS inverters on a PMOS tail (core of commit 7815f6f).
.subckt gm_inv_tail vdd vss outp outn gp gn pb
* tail: the first cut's 672/0.13 um from a 12/0.13 um diode cannot be copied from the new
* 5/0.26 um diode; 300/0.26 um (60 x 5 um, the diode's finger) draws what the first cut drew
* at tt in the same surroundings (core 3.6 mA; tail near triode, 0.13 V across it, as before)
XMT t pb vdd vdd sg13_lv_pmos w=300u l=0.26u ng=60 m=1 as=58.5p ad=57p ps=333.4u pd=322.8u
XCW1 t vss cparasitic C=3f
* inverters at the first cut's sizes: 200/200 um at 0.13 um, 40 x 5 um (docs/notes/001)
XMN1 outn gp vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1 as=39.5p ad=38p ps=225.8u pd=215.2u
XMP1 outn gp t t sg13_lv_pmos w=200u l=0.13u ng=40 m=1 as=39.5p ad=38p ps=225.8u pd=215.2u
XMN2 outp gn vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1 as=39.5p ad=38p ps=225.8u pd=215.2u
XMP2 outp gn t t sg13_lv_pmos w=200u l=0.13u ng=40 m=1 as=39.5p ad=38p ps=225.8u pd=215.2u
.ends gm_inv_tail

* gm_cmos_pair: CMOS inverters cross-coupled straight on the supply, no tail; pb unused.
* The pair sits at its own trip point, so its current is set by process, supply and
* temperature alone.
.subckt gm_cmos_pair vdd vss outp outn gp gn pb
* NMOS 125/0.13 um (25 x 5 um): with the PMOS below, the core draws the product's 6.7 mA at
* tt (26 uA per um of NMOS width at the trip point)
XMN1 outn gp vss vss sg13_lv_nmos w=125u l=0.13u ng=25 m=1 as=24.5p ad=24.5p ps=139.8u pd=139.8u
XMN2 outp gn vss vss sg13_lv_nmos w=125u l=0.13u ng=25 m=1 as=24.5p ad=24.5p ps=139.8u pd=139.8u
* PMOS 250/0.13 um (50 x 5 um), twice the NMOS: trip point and common mode at VDD/2 at tt
XMP1 outn gp vdd vdd sg13_lv_pmos w=250u l=0.13u ng=50 m=1 as=49p ad=47.5p ps=279.6u pd=269u
XMP2 outp gn vdd vdd sg13_lv_pmos w=250u l=0.13u ng=50 m=1 as=49p ad=47.5p ps=279.6u pd=269u
.ends gm_cmos_pair
