import sys

from hatch_sizer.characterise.measure import main

sys.exit(main())
