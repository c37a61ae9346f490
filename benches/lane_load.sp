* lane_load: bench fixture, not IP. Stands for what one phase buffer drives: the clock pairs of four
* lane CML samplers, each base behind 20 ohm and 20 fF of wire (a pi, 10 fF at each end).
* Runs from the bench's own supply vddl, never counted in the IP's power.
.subckt lane_load inp inn vddl vss
* tail reference: 0.3 mA held by the bench source, so every corner loads the buffer with the same tails
Iref vddl bt 0.3m
XQr  bt bt er vss npn13G2 Nx=1
XRr  er vss vss rppd w=1u l=1u
* sampler 1: wire pi per side, clock pair at the smallest emitter (0.3 mA is far below its peak fT
* current), collector loads 327 ohm standing for the emitters of the track and latch pairs (about
* 1/gm = 90 to 170 ohm in the sampler, so the Miller share here is on the slow side)
Cp1a inp vss 10f
Rp1  inp bp1 20
Cp1b bp1 vss 10f
Cn1a inn vss 10f
Rn1  inn bn1 20
Cn1b bn1 vss 10f
XQa1 ca1 bp1 e1 vss npn13G2 Nx=1
XQb1 cb1 bn1 e1 vss npn13G2 Nx=1
XRa1 vddl ca1 vss rppd w=1u l=1u
XRb1 vddl cb1 vss rppd w=1u l=1u
XQt1 e1 bt et1 vss npn13G2 Nx=1
XRt1 et1 vss vss rppd w=1u l=1u
* sampler 2: as sampler 1
Cp2a inp vss 10f
Rp2  inp bp2 20
Cp2b bp2 vss 10f
Cn2a inn vss 10f
Rn2  inn bn2 20
Cn2b bn2 vss 10f
XQa2 ca2 bp2 e2 vss npn13G2 Nx=1
XQb2 cb2 bn2 e2 vss npn13G2 Nx=1
XRa2 vddl ca2 vss rppd w=1u l=1u
XRb2 vddl cb2 vss rppd w=1u l=1u
XQt2 e2 bt et2 vss npn13G2 Nx=1
XRt2 et2 vss vss rppd w=1u l=1u
* sampler 3: as sampler 1
Cp3a inp vss 10f
Rp3  inp bp3 20
Cp3b bp3 vss 10f
Cn3a inn vss 10f
Rn3  inn bn3 20
Cn3b bn3 vss 10f
XQa3 ca3 bp3 e3 vss npn13G2 Nx=1
XQb3 cb3 bn3 e3 vss npn13G2 Nx=1
XRa3 vddl ca3 vss rppd w=1u l=1u
XRb3 vddl cb3 vss rppd w=1u l=1u
XQt3 e3 bt et3 vss npn13G2 Nx=1
XRt3 et3 vss vss rppd w=1u l=1u
* sampler 4: as sampler 1
Cp4a inp vss 10f
Rp4  inp bp4 20
Cp4b bp4 vss 10f
Cn4a inn vss 10f
Rn4  inn bn4 20
Cn4b bn4 vss 10f
XQa4 ca4 bp4 e4 vss npn13G2 Nx=1
XQb4 cb4 bn4 e4 vss npn13G2 Nx=1
XRa4 vddl ca4 vss rppd w=1u l=1u
XRb4 vddl cb4 vss rppd w=1u l=1u
XQt4 e4 bt et4 vss npn13G2 Nx=1
XRt4 et4 vss vss rppd w=1u l=1u
.ends lane_load
