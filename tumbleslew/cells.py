"""The signed-off cells of the library: each one's parameter set and layout builder."""

from dataclasses import dataclass
from typing import Any, Callable

from tumbleslew.layout import mirror, pair, ring
from tumbleslew.params import COMPARATOR_PAIR, MIRROR_BIAS, RING2_PFET, RING_NFET


@dataclass(frozen=True)
class Cell:
    params: Any
    build: Callable


CELLS = {
    "pair_cmp": Cell(COMPARATOR_PAIR, pair.build),
    "ring_nfet": Cell(RING_NFET, ring.build_device),
    "ring2_pfet": Cell(RING2_PFET, ring.build_device),
    "mirror_bias": Cell(MIRROR_BIAS, mirror.build),
}
