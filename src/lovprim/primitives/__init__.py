from lovprim.primitives.diffpair import DiffPair
from lovprim.primitives.mirror import Mirror
from lovprim.primitives.rings import NwellRing, TapRing

PRIMITIVES = {"diffpair": DiffPair, "mirror": Mirror, "tapring": TapRing,
              "nwellring": NwellRing}
