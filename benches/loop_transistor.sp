loop transistor run: every block on transistors, started in lock
{circuit}

* Every node that carries state is pinned by .ic, and the operating point solves the rest.
* The divider and pfd start in reset, released after the first reference edge.
* 10 Gohm from every node to ground gives the dynamic nodes of the divider and pfd a DC
* path, without which the operating point has no solution. It leaks under 70 pA.
.options method=trap rshunt=1e10 klu
{tran}
.save {saved}
.control
run
wrdata {wrdata} {saved}
.endc
.end
