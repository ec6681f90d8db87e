* geode-vref model bench: VBE of Q1 alone
.options method=gear reltol=1e-4 rshunt=1e12

* Q1's 16 units at the core's branch current, 0.5 uA, with the collector on the base.
ICORE 0 QB dc 0.5u
XQ1_1 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_2 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_3 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_4 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_5 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_6 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_7 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_8 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_9 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_10 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_11 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_12 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_13 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_14 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_15 QB QB 0 0 npn13G2 Nx=1 selft=0
XQ1_16 QB QB 0 0 npn13G2 Nx=1 selft=0

.control
* At 27 C, whatever the corner's own temperature.
dc temp 27 27 1
let vbe = v(qb)
echo "vbe_v = $&vbe"
.endc
.end
