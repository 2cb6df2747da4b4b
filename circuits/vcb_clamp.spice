* Cascode collector-base clamp

.subckt vcb_clamp col vb2 vss

* three junctions from the collector to Q2's base, four strings side by side
* The strings open near 2.0 V at 85 C and return the peak current to VB2, against what Q2's base draws
* at the trough. Their series resistance sets V_CB in overdrive, so the four strings hold it near 2.65 V
* at 2.2 V and 85 C with 11 mA of average clamp current. They add about 67 fF at the collector.
xd1a col col n1 vss npn13G2 Nx=10
xd2a n1 n1 n2 vss npn13G2 Nx=10
xd3a n2 n2 vb2 vss npn13G2 Nx=10
xd1b col col n1 vss npn13G2 Nx=10
xd2b n1 n1 n2 vss npn13G2 Nx=10
xd3b n2 n2 vb2 vss npn13G2 Nx=10
xd1c col col n1 vss npn13G2 Nx=10
xd2c n1 n1 n2 vss npn13G2 Nx=10
xd3c n2 n2 vb2 vss npn13G2 Nx=10
xd1d col col n1 vss npn13G2 Nx=10
xd2d n1 n1 n2 vss npn13G2 Nx=10
xd3d n2 n2 vb2 vss npn13G2 Nx=10

.ends vcb_clamp
