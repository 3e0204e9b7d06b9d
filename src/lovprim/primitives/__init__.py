from lovprim.primitives.caparray import CapArray
from lovprim.primitives.diffpair import DiffPair
from lovprim.primitives.mirror import Mirror
from lovprim.primitives.rings import NwellRing, TapRing
from lovprim.primitives.switch import Switch

PRIMITIVES = {"diffpair": DiffPair, "mirror": Mirror, "switch": Switch, "caparray": CapArray,
              "tapring": TapRing, "nwellring": NwellRing}
