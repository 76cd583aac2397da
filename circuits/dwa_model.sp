.model dwa_cosim d_cosim(simulation="$ROOT/build/dwa/dwa.so")
