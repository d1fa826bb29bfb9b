import sys

from batwire import characterise


if __name__ == "__main__":
    sys.exit(characterise.main())
