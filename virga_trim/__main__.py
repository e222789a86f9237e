import sys

from . import bench, lot

if sys.argv[1:2] == ["lot"]:
    sys.exit(lot.main(sys.argv[2:]))
sys.exit(bench.main())
