# vlnggen library name

The first `make dwa_cosim` built a library called `.so` and no `dwa.so`. vlnggen takes the library name from the first argument that ends in `.v`, and `rtl/dwa.sv` does not, so the name came out empty. The Makefile now copies the RTL to `build/dwa/cosim/dwa.v` and builds from the copy. Verilator still parses the copy as SystemVerilog, and the library is copied to `build/dwa/dwa.so`.
