* Trim search in Icarus
* The card sits in the testbench because signoff resolves $ROOT in a deck
* and its includes, but not in a listed cell's file.
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"] delay=10p
