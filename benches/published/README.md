# Published Nwise cell

`nwise_published.sp` holds the Nwise cell as published in "Nwise and Pwise: 10T Radiation Hardened SRAM Cells for Space Applications With High Reliability Requirements" (Section III). P and PB are pulled up by the NMOS followers N4 (gate Q) and N3 (gate QB). Every other device has the size that it has in `spice/nwise_cell.sp`, and N3 and N4 take the geometry of P3 and P4, so the pull-up device type is the only difference from our cell.

`write.sp` is the one-cell write of `benches/cellwrite.sp` with this cell in place of `nwise_cell`. It starts from the DC hold state of 1, writes 0 and then 1 with 5 ns wordline pulses, and prints `hold_ok`, `write_ok` and, when both values are written, `write_cell_ns`. It also prints the four storage nodes before the first write and 5 ns after each wordline pulse (`q_hold`, `q_write0`, `q_write1` and so on).

## Running it

The deck is not a bench of `signoff/lazel.toml` and no row gates on it. `make published` runs it through a configuration of its own that includes the project's:

```sh
mkdir -p build/published
cat > build/published/published.toml <<'EOF'
include = "signoff/lazel.toml"

[[bench]]
name = "published_write"
deck = "benches/published/write.sp"
EOF
signoff sim build/published/published.toml published_write --corner tt --out build/signoff/published-tt -j 2
signoff sim build/published/published.toml published_write --corner ss --at temp=-40 --out build/signoff/published-ss -j 2
```

## What it shows

The figures below come from the schematic, in the two runs above.

| Corner | hold_ok | write_ok | write_cell_ns | P in hold | P and PB after writing 0 |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0 | 2 | 4.81 | 1.079 V | 14 uV, 0.866 V |
| ss, 1.08 V, -40 C | 0 | 0 | none | 0.885 V | 0.551 V, 0.355 V |

In hold, the follower leaves P below `vdd` (by 0.12 V at tt and 0.2 V at ss), so the hold check (every node within 10% of its rail) fails at both corners, at tt by 1 mV. At ss and -40 C the write of 0 flips Q and QB, but PB rises only to QB less a threshold (0.355 V), which leaves N5 below its threshold, so P discharges only through the subthreshold current of N5. Five nanoseconds after the wordline falls the backup pair still sits between states, so the write has not completed. At tt the write of 0 completes, but it takes 4.8 ns of the 5 ns wordline pulse against 0.28 ns for our cell.
