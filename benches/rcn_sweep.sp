* rcn_sweep
*------------------------------------------------------------------------------
* rcn_sweep.sp   RCN current gain against the transformer coupling k
*------------------------------------------------------------------------------
* The macro as ilorcn_analog_open wires it, LO static in state A, at 5.5 GHz. The LNA's Norton
* current I_N at D is the ratio of the drain voltage's response to the source and to a test
* ampere at D, so it holds whatever loads D. The quad's current is the secondary's port current
* (coil current less the winding's own capacitance), which feeds the quad and its wiring.
* meas/rcn_sweep.py reads the rcn_ lines of this run.
.include ../cells/ilorcn_analog.spice

* supplies and LO (state A: LOP 0.6 V, LON 0 V)
Vdd   vdd   0     {vdd}
Vlop  lops  0     0.6
Vlon  lons  0     0
Rlop  lops  lop   50
Rlon  lons  lon   50
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo

* source and test ampere at D
Vrf   rf    0     dc 0  ac 1
Rs    rf    rfin  50
Itest 0     d     dc 0  ac 0

* load
Rload ifp   ifn   10k
Cload ifp   ifn   2p

* macro with probes at the quad's IF ports
XA    vdd   0     rfin  lop   lon   ifp   ifn   en_pd en_fc d qifp qifn ilorcn_analog_open
Vqp   qifp  ifp   0
Vqn   qifn  ifn   0

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
op

* operating point
* The tail current is the DC that leaves the centre tap through both secondary halves.
let id_m1_ma = 1000*l.xa.xt.l1#branch
let i_tail_ma = 1000*(l.xa.xt.l2b#branch - l.xa.xt.l2a#branch)
let vcm_if_mv = 1000*(v(ifp) + v(ifn))/2
echo "id_m1_ma = $&id_m1_ma"
echo "i_tail_ma = $&i_tail_ma"
echo "vcm_if_mv = $&vcm_if_mv"

* coil values of the run
* A coupling's [coefficient] reads back its mutual inductance M once the circuit is set up.
let l1 = @l.xa.xt.l1[inductance]
let l2 = @l.xa.xt.l2a[inductance] + @l.xa.xt.l2b[inductance] + 2*@k.xa.xt.kab[coefficient]
let c1 = @c.xa.xt.c1[capacitance]
let c2 = @c.xa.xt.c2[capacitance]
let k_cell = (@k.xa.xt.k1a[coefficient] + @k.xa.xt.k1b[coefficient])/sqrt(l1*l2)
let l1_nh = 1e9*l1
let l2_nh = 1e9*l2
echo "l1_nh = $&l1_nh"
echo "l2_nh = $&l2_nh"
echo "k_cell = $&k_cell"
set l1_h = "$&l1"
set l2_h = "$&l2"
set c1_f = "$&c1"
set c2_f = "$&c2"

* LNA at D with the primary alone (k = 0): Norton current and R_LNA
alterparam ilorcn_xfmr k=0
reset
ac lin 1 5.5e9 5.5e9
let vd_source = abs(v(d))
set vd_source_v = "$&vd_source"
alter vrf acmag=0
alter itest acmag=1
ac lin 1 5.5e9 5.5e9
let w = 2*pi*frequency
let i_n = $vd_source_v/abs(v(d))
let i_n_ma = 1000*i_n
let y_d = 1/v(d)
let y_primary = (-l.xa.xt.l1#branch + j(w*$c1_f*v(d)))/v(d)
let r_lna_ohm = 1/real(y_d)
let g_lna_ms = 1000*real(y_d - y_primary)
let b_lna_ms = 1000*imag(y_d - y_primary)
echo "i_n_ma = $&i_n_ma"
echo "r_lna_ohm = $&r_lna_ohm"
echo "g_lna_ms = $&g_lna_ms"
echo "b_lna_ms = $&b_lna_ms"
set i_n_a = "$&i_n"
set r_lna = "$&r_lna_ohm"

* sweep
* Z_MIX is the quad's differential input (series form) at each k.
set ks = ( 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 )
echo rcn_points $ks
echo "rcn_columns k k_run ai x_ms ch_ms s11_db zin_re zin_im yin_re_ms yin_im_ms r_mix x_mix ai_theory"
foreach kv $ks
  alterparam ilorcn_xfmr k=$kv
  reset
  ac lin 1 5.5e9 5.5e9
  let w = 2*pi*frequency
  let k_run = (@k.xa.xt.k1a[coefficient] + @k.xa.xt.k1b[coefficient])/sqrt($l1_h*$l2_h)
  let v_sa_sb = v(xa.sa) - v(xa.sb)
  let i_mix = -(l.xa.xt.l2a#branch + l.xa.xt.l2b#branch)/2 - j(w*$c2_f*v_sa_sb)
  let z_mix = v_sa_sb/i_mix
  let i_ch = (i(vqn) - i(vqp))/2
  let z_in = v(d)/(-l.xa.xt.l1#branch + j(w*$c1_f*v(d)))
  let ai = abs(i_mix)/$i_n_a
  let x_ms = 1000*abs(i_mix)/abs(v(rfin))
  let ch_ms = 1000*abs(i_ch)/abs(v(rfin))
  let s11_db = db(2*v(rfin) - 1)
  let zr = real(z_in)
  let zi = imag(z_in)
  let yr = 1000*real(1/z_in)
  let yi = 1000*imag(1/z_in)
  let rm = real(z_mix)
  let xm = imag(z_mix)
  let at = 0.5*sqrt($r_lna/rm)
  echo "rcn_row $kv $&k_run $&ai $&x_ms $&ch_ms $&s11_db $&zr $&zi $&yr $&yi $&rm $&xm $&at"
end
.endc
.end
