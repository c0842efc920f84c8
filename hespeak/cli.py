"""The hespeak command."""

import sys

USAGE = "usage: hespeak size [options]    (hespeak size --help)"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("size",):
        print(USAGE, file=sys.stderr)
        return 2
    from . import size

    return size.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
