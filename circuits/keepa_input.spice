.include keepa_xfmr.spice
.subckt keepa_input inp inn bp bn bias vss

* TRANSFORMER
* The secondary alone resonates the bases (about 0.32 pF differential with the drawn core's
* wiring and the clamp, so 0.74 nH moves the slow corners nearer 10 GHz). No capacitor is
* placed across the bases, because it would raise the circulating current in the lossy
* secondary and so the loss.
xt inp inn vss bp bn bias keepa_xfmr lp=0.42n ls=0.74n k=0.8 q=10 rdcp=0.88 rdcs=1.55

* TUNING
xcin inp inn cap_cmim w=5.05u l=5.05u   ; 39 fF, trims the match to 100 ohm

* BIAS FEED DECOUPLING
xcbias bias vss cap_cmim w=57.7u l=57.7u   ; 5 pF

* WIRE LOADS
cwip inp vss 10f
cwin inn vss 10f
cwbp bp vss 15f
cwbn bn vss 15f
.ends keepa_input
