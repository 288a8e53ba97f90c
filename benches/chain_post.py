"""Post script of the signoff bench `chain` (A3, architecture 5.12): a thin entry point.

signoff runs it after benches/chain.sp, from the project root, with SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and
SIGNOFF_TEMP set. It reads the deck's run.log, runs OpenSTA (sta/dcalc.tcl) on lib/$SIGNOFF_CORNER for each chain
of sta/chains/, prints each chain's tables, figures and two ratios (chain_load_err_ratio_<chain>,
chain_path_err_ratio_<chain>), then the worst over chains, chain_load_err_ratio and chain_path_err_ratio, and
writes chain.json into $SIGNOFF_DIR. The logic and its tests: yocin.chain, tests/test_chain.py. Exit status 1 on
any failure (missing file or figure, sta missing or crashed, an unparsed line).
"""

import sys

from yocin.chain import post_main

if __name__ == "__main__":
    sys.exit(post_main())
