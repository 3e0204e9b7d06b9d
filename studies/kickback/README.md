# Source followers before the latch

This study holds the one design change that was tried against the kickback stretch row, and dropped. `followers.patch` puts an nfet source follower of four fingers of w 2 l 1 on each preamplifier output, sunk by a w 8 l 4 nfet with its gate on the bias input, drives the latch's input pair from the followers, and removes the two clamps. The sizing code does not model the followers.

## Reproducing

Apply the patch to a copy of the repository, never to the working tree that is signed off, and run the benches there from the repository root:

```sh
git apply studies/kickback/followers.patch
make
signoff sim signoff/comparator.toml kickback --schematic --corner tt
```

The same command with `power`, `recovery`, `headroom` and `noise` in place of `kickback`, and `--corner ss_hot` or `--corner ff_cold`, gives the other figures. The offset of five mismatch samples comes from `signoff sim signoff/comparator.toml offset --schematic --corner tt --samples 5`.

## Results

The sizing manual, section "Kickback", gives the figures of these runs beside those of the comparator as sized, and the reasons for dropping the change.
