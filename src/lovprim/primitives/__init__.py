from lovprim.primitives.diffpair import DiffPair
from lovprim.primitives.rings import TapRing

PRIMITIVES = {"diffpair": DiffPair, "tapring": TapRing}
