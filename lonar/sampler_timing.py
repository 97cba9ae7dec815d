# =============================================================================
# sampler_timing.py    Sampler aperture, demux slack and framing bench
# =============================================================================

import sys

from lonar import sampler


def main(argv=None):
    # longest job first, so the pool ends together
    return sampler.run_bench("sampler_timing", sampler.TIMING_JOBS, argv)


if __name__ == "__main__":
    sys.exit(main())
