* Feedback DACs and their retiming latches

* C2MOS latch, transparent while clk is low
* x is the dynamic node (inverse of d), xb its buffered inverse
.subckt dac_latch d clk clkb x xb vdd vss
XMpd nu d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpc x clk nu vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnc x clkb nd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnd nd d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpi xb x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMni xb x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cx x vss 2f
Cxb xb vss 3f
.ends

* Push-pull unit, sel high sources into pos and sinks from neg
.subckt dac1_unit pos neg sel selb vbp vbn vdd vss
* The source is four copies of the reference's own device, two in series by two
* in parallel. That keeps its W/L and threshold and halves the source's share of
* the mismatch. One 4/8 um device of the same area has a lower threshold and
* sourced 2.6 % less.
XMsrc1 src vbp sa vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsrc2 sa vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsrc3 src vbp sb vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsrc4 sb vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* saturated when on, so the switch also cascodes the source
XMsp pos selb src vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsn neg sel src vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMkn neg sel snk vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMkp pos selb snk vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The sink stays one reference device. Four in series and parallel halve its
* mismatch too, but double the load on vbn, and the sink-line amplifier then
* slews vbn too slowly to settle within 250 ns.
XMsnk snk vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends

.subckt dac2_unit pos neg sel selb vbp2 vbn2 vcn2 vdd vss
XMsrc src vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsp pos selb src vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsn neg sel src vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkn neg sel snkc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMkp pos selb snkc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* cascode, so the sink's drain sits at vbn2 like the diodes that set it
XMcas snkc vcn2 snk vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsnk snk vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

.subckt feedback_dac clkg sel0 sel1 sel2 sel3 i1p i1n i2p i2n vbp vbn bias_en bias_enb vdd vss

* DAC2 gate lines
* A copy of the DAC1 sink feeds thirteen source units in parallel, so one
* DAC2 source carries I_u1/13 at every corner. Eight more source units feed
* eight sink units, so a DAC2 sink carries what a DAC2 source does. The sinks
* are short and narrow for a fast gate line, so each one is cascoded and
* its diode sits under a matching cascode diode to keep the drains equal.
XMn2 vbp2 vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMd0 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd1 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd2 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd3 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd4 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd5 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd6 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd7 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd8 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd9 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd10 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd11 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMd12 vbp2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc0 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc1 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc2 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc3 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc4 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc5 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc6 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMc7 vcn2 vbp2 vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMe0 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMe1 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMe2 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMe3 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMe4 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMe5 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMe6 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMe7 vbn2 vbn2 vss vss sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMf0 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf1 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf2 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf3 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf4 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf5 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf6 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf7 vcn2 vcn2 vbn2 vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpark_p2 vbp2 bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMpark_n2 vbn2 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cvbp2 vbp2 vdd 10f
Cvbn2 vbn2 vss 10f
XMpark_c2 vcn2 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* clock phases
XMckp clkb clkg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMckn clkb clkg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cclkg clkg vss 10f
Cclkb clkb vss 10f

* retiming, DAC1 and DAC2a
* The first latch is open while clkg is low, so its output moves on the falling edge.
* sel settles within a few ns of the rising edge and is steady while this latch is open,
* so it acts as the falling-edge flip-flop at half the transistor count.
XL0 sel0 clkg clkb n0 p0 vdd vss dac_latch
XL1 sel1 clkg clkb n1 p1 vdd vss dac_latch
XL2 sel2 clkg clkb n2 p2 vdd vss dac_latch
XL3 sel3 clkg clkb n3 p3 vdd vss dac_latch

* retiming, DAC2b
* open while clkg is high, so with the first latch it is a rising-edge flip-flop
XD0 n0 clkb clkg d0 db0 vdd vss dac_latch
XD1 n1 clkb clkg d1 db1 vdd vss dac_latch
XD2 n2 clkb clkg d2 db2 vdd vss dac_latch
XD3 n3 clkb clkg d3 db3 vdd vss dac_latch

* Clear the second latches in power-down, since they hold a dynamic node while clkg idles low.
XMr0 d0 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMr1 d1 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMr2 d2 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMr3 d3 bias_enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* DAC1, sel high sinks from i1p
XU10 i1n i1p p0 n0 vbp vbn vdd vss dac1_unit
XU11 i1n i1p p1 n1 vbp vbn vdd vss dac1_unit
XU12 i1n i1p p2 n2 vbp vbn vdd vss dac1_unit
XU13 i1n i1p p3 n3 vbp vbn vdd vss dac1_unit

* DAC2a, sel high sources into i2p
XU20 i2p i2n p0 n0 vbp2 vbn2 vcn2 vdd vss dac2_unit
XU21 i2p i2n p1 n1 vbp2 vbn2 vcn2 vdd vss dac2_unit
XU22 i2p i2n p2 n2 vbp2 vbn2 vcn2 vdd vss dac2_unit
XU23 i2p i2n p3 n3 vbp2 vbn2 vcn2 vdd vss dac2_unit

* DAC2b, opposite sign on the delayed select
XU30 i2n i2p d0 db0 vbp2 vbn2 vcn2 vdd vss dac2_unit
XU31 i2n i2p d1 db1 vbp2 vbn2 vcn2 vdd vss dac2_unit
XU32 i2n i2p d2 db2 vbp2 vbn2 vcn2 vdd vss dac2_unit
XU33 i2n i2p d3 db3 vbp2 vbn2 vcn2 vdd vss dac2_unit

Ci1p i1p vss 5f
Ci1n i1n vss 5f
Ci2p i2p vss 5f
Ci2n i2n vss 5f
.ends
