* behavioural ring and feedback divider of the loop bench, fitted at each corner
* never part of the IP; benches/loop_run.py sets the parameters from the corner's band table

* v0 to v4 (V) and f0 to f4 (GHz) are the corner's band table: the ring's frequency follows
* it in straight pieces between the five points, as the model reads the table, and holds the
* end values beyond them. cphase integrates the
* feedback phase less the reference's, in feedback cycles, so it stays small and keeps its
* resolution over a long run.
.subckt fitted_ring vctrl tune_p tune_n fb vdd vddh vss
+ v0=0 v1=0.35 v2=0.6 v3=0.85 v4=1.2 f0=1.6 f1=1.6 f2=1.6 f3=1.6 f4=1.6 n=32 fref=50e6 fmax=4e9 delay=0 phase0=0 sharpness=100

* tuning inputs as vtoi sees them in the ring
xmdp tune_p tune_p vddh vddh sg13_hv_pmos w=8u l=1u ng=2
xmop gate_p tune_p vddh vddh sg13_hv_pmos w=8u l=1u ng=2
xmdn tune_n tune_n vddh vddh sg13_hv_pmos w=8u l=1u ng=2
xmon gate_n tune_n vddh vddh sg13_hv_pmos w=8u l=1u ng=2
xmgp gate_p gate_p vss vss sg13_hv_nmos w=4u l=1u
xmgn gate_n gate_n vss vss sg13_hv_nmos w=4u l=1u

* frequency
bfreq freq vss v = pwl(min(max(v(vctrl), {v0}), {v4}), {v0}, {f0}, {v1}, {f1}, {v2}, {f2}, {v3}, {f3}, {v4}, {f4})

* feedback phase
* The current is held at zero for the operating point, where cphase has no dc path.
bphase vss dphase i = (time > 0 ? 1 : 0)*(v(freq)*1e9/{n} - {fref})
cphase dphase vss 1
rphase dphase vss 1e15

* divider output
* fb rises where the phase, less the divider's delay, passes a whole cycle. Above fmax
* fail holds fb high, so no edge reaches the PFD, as when a real divider fails.
bcycle cycle vss v = {fref}*time + v(dphase) + {phase0} - {delay}*v(freq)*1e9/{n}
bfail fail vss v = 1 + tanh((v(freq)*1e9 - {fmax})/(0.005*{fmax}))
bfb fb_src vss v = 0.5*v(vdd)*(1 + tanh({sharpness}*(sin(6.283185307179586*v(cycle)) + v(fail))))
rfb fb_src fb 100
.ends fitted_ring
