loop settling run: transistor deck with the fitted stand-in ring and divider
{circuit}

* The run is driven through a pipe, which stops it every few cycles to test lock.
* 10 Gohm from every node to ground gives the dynamic nodes of the divider and pfd a DC
* path, without which the operating point has no solution. It leaks under 70 pA.
.options method={method} rshunt=1e10 klu
{tran}
.save {saved}
.end
