KOTAR loop probe known-answer deck
* The loop has a known return ratio
*   T(s) = 100 / ((1 + s / (2 pi fp1)) (1 + s / (2 pi fp2)))
* e1 inverts with a gain of 200, r1 and c1 set the first pole, and r2
* against rin halves the gain and sets the second pole with c2. Both
* sides of the break see a finite impedance, so the probe's loading
* correction is exercised.
*
* A bench breaks its loop at node x, with y the other side of the break,
* by these two lines, with the + terminal of vt on x:
*   vt x y dc 0 ac 1
*   it 0 x dc 0 ac 0
* and runs the two AC analyses and writes loop_CASE.dat with:
*   ac dec 40 100 1g
*   set run1 = $curplot
*   alter @vt[acmag] = 0
*   alter @it[acmag] = 1
*   ac dec 40 100 1g
*   wrdata loop_CASE.dat {$run1}.v(x) {$run1}.i(vt) v(x) i(vt)
*   alter @vt[acmag] = 1
*   alter @it[acmag] = 0
* Inside a subcircuit instance xamp the names become v(xamp.x),
* i(v.xamp.vt), @v.xamp.vt[acmag] and @i.xamp.it[acmag].

.param fp1=100k fp2=5meg

* Loop
e1 n1 0 0 x 200
r1 n1 n2 1k
c1 n2 0 {1 / (2 * 3.141592653589793 * fp1 * 1k)}
e2 n3 0 n2 0 1
r2 n3 y 1k
rin x 0 1k
c2 x 0 {1 / (2 * 3.141592653589793 * fp2 * 500)}

* Probe
vt x y dc 0 ac 1
it 0 x dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 40 100 1g
set run1 = $curplot
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 40 100 1g
wrdata loop_r50_test.dat {$run1}.v(x) {$run1}.i(vt) v(x) i(vt)
.endc
.end
