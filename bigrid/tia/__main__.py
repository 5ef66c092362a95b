import sys

from bigrid.tia import sizer

sys.exit(sizer.main())
