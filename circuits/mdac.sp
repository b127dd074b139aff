.subckt mdac vinp vinn voutp voutn dh dl clk dz0 dz1 dz2 dz3 vrefp vrefn vcm vdd vss

* PHASES
xclock clk p1 p1b p1e p1eb p2 p2b p2d st vdd vss clkgen

* DECISION
xsub vinp vinn st vrefp vrefn qh vh ql vl vdd vss subadc
xdac qh vh ql vl p2 p2d vrefp vrefn pa pb na nb dh dl vdd vss dac

* SIGNAL PATH
xcore vinp vinn voutp voutn pa pb na nb dz0 dz1 dz2 dz3 p1 p1b p1e p1eb p2 p2b vcm vdd vss core

.ends mdac
