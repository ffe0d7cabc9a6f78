set_thread_count $::env(ROUTE_THREADS)
