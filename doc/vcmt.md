# vcmt: the top plates' charge against the supply's bounce (DR-15)

vcmt, the DAC's top-plate common mode, is made in the bias block (5 uA into 60 kohm of rppd to
vssa, 3.75 pF to vssa). The whole-macro benches print its lowest and highest level from frame 1
on, against the bench's ground (vcmt_min_mv, vcmt_max_mv: 249 to 421 mV over the corners in
the CI run of 2026-12-24 07:40). Two causes move it: the charge the top plates draw when sampt
joins them to vcmt (10.5 T to 13.5 T of each frame), and the shared supply's bounce (the 1 ohm
network with the chip's logic load, benches/logic_profile.inc). Three decks of four frames
each (`long/vcmt_split*.sp`, the sine bench's input, outside CI; `make long
BENCH=vcmt_split CORNER=slow_cold`) separate them:

- `vcmt_split`: the macro as every whole-macro bench has it;
- `vcmt_split_ideal`: vdda, vddd, vssa and vssd driven by ideal sources (no network drop, the
  logic load and the output buffers move nothing);
- `vcmt_split_stiff`: the macro's supply, with vcmt held by an ideal source against vssa at its
  level just before sampt rises in `vcmt_split` (`--at vcmtf=0.3217` at slow_cold).

vcmtl = vcmt - vssa is what the top plates sample. Per frame k (1 to 3): its level 1 ns before
sampt rises, its lowest while sampt is high (the dip), and its level 1 ns before sampt falls,
which the top plates keep for the next conversion. The sine bench's samples 1 and 2 are
converted in frames 2 and 3. fast_hot gives the lowest vcmt (249 mV, the CI run's lowest);
slow_cold the largest dips and the slowest return (the 60 kohm and 3.75 pF make a 0.23 us time
constant, the sampt window is 0.21 us).

Sim runs of 2026-12-24 15:05-15:57 UTC (`signoff sim long/aub_predictive_sar_long.toml`, th_core
extracted, the logic profile regenerated from the 189-cell controller), folders under
build/runs/:

| figure (mV) | slow_cold `vcmt_sc` | slow_cold ideal supply `vcmt_sc_ideal` | slow_cold vcmt held `vcmt_sc_stiff` | fast_hot `vcmt_fh` | fast_hot ideal supply `vcmt_fh_ideal` |
|---|---|---|---|---|---|
| vcmt against ground, lowest / highest (vcmt_min, vcmt_max) | 268.6 / 389.4 | 267.8 / 328.0 | 322.0 / 390.5 | 249.2 / 352.5 | 250.4 / 286.4 |
| vcmtl, lowest / highest | 268.3 / 326.3 | 267.8 / 328.0 | 321.7 / 321.7 | 248.8 / 285.9 | 250.4 / 286.4 |
| vssa's bounce, highest | 68.8 | 0 | 68.8 | 70.5 | 0 |
| vdda - vssa, lowest | 942 | 1080 | 942 | 1178 | 1320 |
| frame 1: before; dip; kept | 321.7; -53.4; -16.8 | 321.7; -53.9; -17.5 | held | 282.4; -33.6; 0.0 | 282.5; -32.1; +0.1 |
| frame 2: before; dip; kept | 323.9; -28.9; -4.4 | 323.9; -28.9; -5.1 | held | 283.2; -25.0; +1.6 | 283.3; -24.3; +1.4 |
| frame 3: before; dip; kept | 324.6; -12.0; -1.1 | 324.6; -11.0; -1.1 | held | 283.3; -17.3; +1.7 | 283.3; -15.3; +2.1 |
| codes of samples 1, 2 (ideal 78, 716) | 79, 714 | 79, 714 | 79, 714 | 80, 715 | 79, 715 |

Dip and kept are against the level before sampt rises.

Waveform (the `vcmt_sc_ideal` run's deck rerun by hand for three frames, 16:05 UTC, with the top
plates, the lt nodes, sampt, samp and the track-and-hold's outputs saved;
build/runs/vcmt_sc_ideal_w): the dip
has two steps. At sampt's rise (10.5 T) the top plates join vcmt from the level they kept in the
last window, which vcmt has since left while it returned (frame 1: top plates at 259 mV against
322 mV, vcmt falls 28 mV; frame 2: 306 against 324 mV, 12 mV). At samp's rise (11 T) the bottom
plates leave the references for the track-and-hold's outputs, whose common mode kicks 50 mV down
as the DAC loads them and is back by 12 T; the top plates follow it through the array (a second
step of about 20 mV, the lowest point at 11.3 T). Then vcmt returns with the 60 kohm and 3.75 pF
(about 0.23 us) until sampt falls, so what is left carries into the next frame, smaller each
time (17.5, 5.1, 1.1 mV at slow_cold).

What the runs show:

- The movement of vcmt against vssa is the top plates' own: with the supply ideal, every dip and
  every kept level is within 2 mV of the macro's, at both corners. The charge at
  sampt is about 3.75 pF times the dip, 0.2 pC at most (slow_cold, frame 1), and it shrinks from
  frame to frame (53, 29, 12 mV at slow_cold) as the error carried from the last window fades;
  what stays is the track-and-hold's kick at samp.
- The supply's bounce adds vssa's own movement, up to 70 mV, to vcmt read against the bench's
  ground: that is nearly all of the difference between vcmt_max (389, 353 mV) and the highest
  vcmtl (326, 286 mV), and so the high end of the CI figures. vcmt follows vssa there, as do
  the top-plate switches and the preamplifier it feeds: this part is no movement against them.
- The level the top plates keep is at most 17.5 mV low (slow_cold, frame 1, the first frame
  after the fill frame; 5 mV in frame 2, 1 mV in frame 3), a common-mode shift of both top
  plates; at fast_hot vcmt is back within 2 mV before sampt falls.
- Codes: with vcmt held ideal (slow_cold) the codes of samples 1 and 2 are the macro's, 79 and
  714. With the whole supply ideal, fast_hot's sample 1 moves by 1 LSB (80 to 79): the supply's
  bounce, not vcmt, since the level the top plates kept for that conversion (frame 1) is the
  same within 0.2 mV.

Proposal: vcmt needs no stiffer design. What its movement does is a common-mode step of at most
17.5 mV at the preamplifier's input, which moved no code in these runs; a larger decoupling
capacitor (the block's 3.75 pF is 50 x 50 um) would only shorten the return. Not run: typ and
slow_hot (these runs do not say which corner gave CI's 421 mV), vcmt held ideal at fast_hot
(its kept level there is already within 2 mV), and more than two samples; the runs are short
by design.
