"""Post script of the chain bench."""

import sys

from yocin.chain import post_main

# signoff runs it from the project root after benches/chain.sp, with SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and
# SIGNOFF_TEMP set; it prints each chain's two ratios and the worst over chains, and exits 1 on any failure
if __name__ == "__main__":
    sys.exit(post_main())
