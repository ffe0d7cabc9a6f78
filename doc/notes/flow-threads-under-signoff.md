# Flow: one thread under signoff

`signoff sim signoff/casel.toml flow`, started on four cores (taskset -c 4-7) on a22063e, ran every step of the flow on one thread ("Using 1 thread(s)" in each step's log), although flow/run.sh took its thread count from `nproc`. signoff starts its benches with OMP_NUM_THREADS=1, and GNU nproc reports that variable in place of the cores it may run on, so the bench printed 1 inside signoff and 4 outside it on the same cores.

flow/run.sh now reads the count with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed, caps it at 8 and exports the result as OMP_NUM_THREADS for the flow's own processes. The run that shows it is the final signoff run in doc/flow.md, whose routing logs report four threads.
