import sys

from figtox.characterise.batch import main

sys.exit(main())
