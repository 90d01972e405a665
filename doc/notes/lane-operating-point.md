# Lane operating point

The first whole-lane run at tt stopped the bench although ngspice finished the transient. At the operating point ngspice warned of a singular matrix at a node of the delay line's multiplexer, left dynamic until the first load, then found the point by source stepping. The bench's log check had treated that warning as a failure. It now fails a run only on an ngspice error, an aborted simulation or a collapsed time step, and the run itself gave 0 errors in 192 bits.
