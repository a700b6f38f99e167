* SiPM bench model
* The signal current is drawn from det to vss by a source that the bench connects (a
* trapezoid of 1 ns edges and 10 ns at half height, so the flat top is Q / 10 ns).
.subckt sipm in det vss
* Detector
Cdet det vss 100p
Rleak det vss 1meg

* Bond wire and pad
Lwire det wire 1n
Rwire wire in 5
Cpad in vss 1p
.ends sipm
