# anser-rx logic (`rtl/`)

The receiver's logic in synthesisable SystemVerilog: the 8:32 deserialiser, the bang-bang CDR and its
phase codes, the encoders that turn each code into its interpolator slice's mixer lines, the reach
search with its margin scan, the bring-up sequencer, the PRBS7 generator and checker, and the register
port. One block a file:

| file | block |
|---|---|
| `rtl/deser8to32.sv` | captures d and e on ck311's rising edge, pairs them, assembles 32 + 32 bits, makes word_clk |
| `rtl/cdr.sv` | phase detector over a word, second-order filter, mean phase and rate, codes pie and pid |
| `rtl/pi_encode.sv` | one slice's code to its mixer lines: a 16-line thermometer and two quadrant selects (one instance a slice) |
| `rtl/reach_search.sv` | reach codes 0..7: settle, acquire, track, margin scan in two passes, score; picks the lowest code within half a code of the widest |
| `rtl/sequencer.sv` | reset -> bias wait -> search -> settle -> final acquire -> locked; fail causes; times |
| `rtl/prbs7.sv` | PRBS7 generator and self-synchronising checker with the transition rule [R5] |
| `rtl/regs.sv` | the register port |
| `rtl/rx_logic.sv` | the top: resets, the word register, the blocks |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ck311 | in | 1 | 311.04 MHz from the data demux; d and e launch on its falling edge |
| por_n | in | 1 | power-on reset: clears every flip-flop, asynchronously; the only reset of the codes, their lines and the word clock |
| rst_n | in | 1 | logic reset: clears every flip-flop but the codes, their lines and the word clock; asynchronous assert, synchronous release inside |
| d | in | 8 | data slice: d[m] = bit 8n+m of the stream, d[0] the earliest |
| e | in | 8 | edge slice: e[m] is the sample half a UI before d[m]; it arrives one ck311 cycle after its d byte (xfer) |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | register port, synchronous to word_clk |
| reg_rdata | out | 16 | the register addressed at the previous word_clk edge, from flip-flops |
| word | out | 32 | word[k] = bit 32w+k, word[0] the earliest; changes on word_clk's rising edge |
| word_clk | out | 1 | 77.76 MHz = ck311 / 4, a flip-flop output |
| pid_t, pie_t | out | 16 each | data and edge slice thermometers (t[k] = 1 sends mixer unit k to Q), from flip-flops on word_clk's rising edge |
| pid_si, pie_si | out | 1 each | I negative (codes 16..47), from flip-flops on word_clk's falling edge |
| pid_sq, pie_sq | out | 1 each | Q negative (codes 32..63), from flip-flops on word_clk's falling edge |
| reach | out | 3 | TIA reach code, binary, from a flip-flop on word_clk |
| locked, fail | out | 1 each | from flip-flops on word_clk |

Every output comes straight from a flip-flop. por_n clears all of them, rst_n all but the lines and
word_clk, so every output is known once either reset has been asserted.

## Clocks, reset and the crossing between the clocks

Two clocks, both from ck311: the deserialiser's flip-flops run on ck311; every other flip-flop runs on
word_clk, which the deserialiser makes from a flip-flop (ck311 / 4). dword and eword change on the ck311
edge that makes word_clk fall, and word_clk rises two ck311 cycles (6.43 ns) later, so the word_clk
domain captures them with two ck311 cycles of setup and two of hold. Nothing goes from word_clk back to
ck311.

There are two resets. The power-on reset por_n clears every flip-flop at once, asynchronously, with
no clock needed: it sets phi, pie and pid to their home codes (0, 0 and 8), the lines to those codes'
lines, and the word clock's ring to its start, so word_clk stands low until por_n rises and starts two
ck311 cycles later. rst_n clears everything else and leaves the codes, their lines and word_clk
running. A jump of the codes at an arbitrary point of the clock, eight thermometer lines and a select
at once, could give ck311's divider a runt pulse, so after rst_n the codes walk home instead:

| flip-flops | cleared by | released |
|---|---|---|
| phi, pie, pid (cdr), the lines (pi_encode), the word clock's ring (deser8to32) | por_n | asynchronously; word_clk first rises two ck311 cycles after por_n does |
| the rest of the cdr | por_n, and rst_n through a synchroniser on word_clk (rstc_n) | two word_clk edges after rst_n rises |
| everything else | por_n or rst_n (arst_n) | two of its own clock's rising edges after both are high (rst311_n, rstw_n) |

The cdr's own reset is asserted as well as released on a word_clk edge. The code registers take
their inputs from the cdr's other registers, and clearing those between two edges could make a code
register catch half of a step; with rstc_n they move only at a clock edge, and every code register's
next value is one step from its present one. While rstc_n holds the mean phase M and the rate at 0
with the votes frozen, phi walks to M by half a code a word and pie and pid follow one code a word, so
the codes are home some 66 words after rst_n at the most, long inside the bias wait (BIAS_WORDS) that
follows.
The control inputs that the cdr registers (votes, offset, force) come from blocks cleared at once by
rst_n; each is caught by one flip-flop and only sets where phi and the codes walk to, never how far
they move in a word.

For the flow's SDC (the flow is not part of `rtl/`): ck311 a clock of 3.215 ns on its port; word_clk a
clock generated from ck311, divide by 4, at the deserialiser's word_clk flip-flop; the word transfer
with two ck311 cycles of setup and two of hold; d and e with input delays against ck311's falling edge
taken from the demux bench's clk-to-q at each corner, plus 25 ps of uncertainty for each code step of
the data slice [R2]; the register port against word_clk; each thermometer line out by word_clk's fall
and each select by its next rise (see the lines below).

## Parameters (rx_logic)

| parameter | default | meaning |
|---|---|---|
| BIAS_WORDS | 2048 | bias wait after reset, words (26.3 us); it does not cover a power-on, after which the front end passes no data for roughly 200 us (the datasheet, "Modes"): then hold rst_n low for 250 us after the supply is up, or write CTRL.start after that |
| SETTLE_WORDS | 320 | wait after each reach-code step, votes frozen and integrator held at 0 (4.1 us); >= 1.5 x the settle time of bench reach_step [R6]: 0 -> 7 settles in 2206 ns at ss, 1183 ns at ff and 2534 ns at the crossed corner ff 1.14 V 85 C (schematic, `signoff sim ... reach_step`), 1.5 x 2534 ns = 296 words |
| ACQ_TIMEOUT | 2048 | acquire time-out of each code in the search, words |
| FINAL_TIMEOUT | 4096 | final acquire time-out, words (the lock row is 4,000) |
| LOCK_WORDS | 128 | consecutive clean words with the loop running that make lock (4,096 bits): at 200 ppm the integrator, cleared before the acquire, learns the offset with a time constant of 128 words and the phase error peaks some 30 words after 64 clean words (notes/logic-lock-transient.md) |
| TRACK_WORDS | 1536 | loop running after a search acquire, before the scan |
| TRACK_COARSE | 512 | of TRACK_WORDS, in the acquiring gear |
| GEAR_WORDS | 256 | words of LOCKED before the tracking gear |
| RELOCK_WORDS | 16 | consecutive clean words that re-lock between scan offsets |
| RELOCK_TIMEOUT | 1024 | re-lock time-out, words |
| PIPE_WORDS | 6 | words from pid's arrival at a scan offset to the first word judged at it (one word through the line encoder and about 2 ck311 cycles to the samplers, then about 4.5 words through demux, deserialiser, word register and checker) |
| SCAN_WORDS | 64 | words counted at each scan offset in a pass (2,048 bits) |
| SCAN_PASSES | 2 | passes over the 16 offsets, each offset with its own walk, count and re-lock in each |
| WALK_TIMEOUT | 64 | time-out for pid to reach a scan offset or come back |
| KP_SHIFT | 3 | KP = 2^-3 code a vote |
| KI_SHIFT | 10 | KI = 2^-10 code a word a vote, acquiring gear |
| KI_FINE_SHIFT | 12 | KI = 2^-12, tracking gear |
| MIN_TRANS | 8 | a word with fewer transitions is errored [R5] |
| PRBS_SEED | 7'h7F | generator start state |
| AUTO_START | 1 | train after reset without a start command |
| ID | 16'hA511 | read at register 0xF |

cdr's own: FRAC = 14 fractional bits of phi, AVG_SHIFT = 4 (mean phase and rate over 16 words).
reach_search's own: JUDGE_LAG = 5 (words from an edge code's register to the checker's flag of the
first word sampled wholly with it: 3 to 4 on the model with the slice's own code registers, measured as
the first errored word after pid reaches an offset inside the closed part of the eye; the line
encoder's register adds a word and the slice's registers are gone, which on the model's timing puts
the first whole word one word later), CREDIT_ERRS = 8 (errored words at which an offset's credit falls
to 0).
Each block checks at elaboration that its parameters fit their counters and keep phi to one code a word
($fatal otherwise).

## Register map

Writes take effect on the word_clk edge at which reg_we is high; reg_rdata shows, from flip-flops, the
register addressed at the previous edge. W1P bits act once and read 0. Unused bits read 0.

| addr | name | access | fields |
|---|---|---|---|
| 0x0 | CTRL | rw | [0] start (W1P: train again from the search, or from SETTLE with force_reach_en) · [1] hold: votes frozen, phi on its mean phase and rate · [2] force_reach_en: reach = FORCE.reach, the search skipped · [3] force_phi_en: phi walks one code a word to FORCE.phi and stays, integrator 0 · [4] centre: mission offset at the centre of the best code's clean run · [5] loopback: the checker reads the generator · [6] err_clr (W1P) · [7] inject (W1P: one flipped bit in the generator's next word) · [10:8] scan_sel |
| 0x1 | FORCE | rw | [2:0] forced reach code · [13:8] forced phi |
| 0x2 | STATUS | ro | [0] locked · [1] fail · [3:2] fail cause (1 no code found, 2 final acquire timed out, 3 search watchdog) · [6:4] reach · [7] search busy · [11:8] sequencer state · [15:12] search state |
| 0x3 | CODES | ro | [5:0] pie (binary: int phi with the loop running; see the codes below) · [13:8] pid (binary) · [15:14] last vote (signed). The lines follow these codes one word later |
| 0x4 | BEST | ro | [2:0] best code · [7:3] its margin (whole codes, rounded) · [12:8] mission offset (signed) · [13] found |
| 0x5 | SCANMAP | ro | clean offsets of code scan_sel (counted in every pass, at least 32 words judged, none errored): bit i = offset i - 8 |
| 0x6..0x9 | MARGIN | ro | register 6+i: [4:0] margin of code 2i · [5] code 2i acquired · [12:8] margin of code 2i+1 · [13] code 2i+1 acquired |
| 0xA | ERRWORDS | ro | errored words since reset, start or err_clr (saturating) |
| 0xB | ERRBITS | ro | checker flags since reset, start or err_clr (saturating) |
| 0xC | LOCKTIME | ro | words of the final acquire, to `locked` (counts while acquiring; FINAL_TIMEOUT when it timed out) |
| 0xD | BRINGUP | ro | words from reset release or start to `locked` or `fail` (saturating at 65535) |
| 0xE | INTEG | ro | the integrator I, signed, 2^-14 code a word (1 LSB = 0.119 ppm of the bit rate) |
| 0xF | ID | ro | the ID parameter |

Sequencer states: 0 idle, 1 bias, 2 search, 3 settle, 4 final acquire, 5 locked, 6 fail. Search
states: 0 idle, 1 settle, 2 acquire, 3 walk, 4 pipe, 5 count, 6 back, 7 flush, 8 re-lock, 9 score,
10 done, 11 track, 12 sum, 13 pick.

## Deserialiser

d and e are captured by the first flip-flop on each pin (no logic in front of the capture). The edge
byte that belongs to data byte n leaves xfer one ck311 cycle after it, so d is delayed one more cycle;
after that the pair holds the same eight bit times, e[m] half a UI before d[m] (spice/xfer.sp, the
lane's EDGE_LAG = 1). Four bytes make a word, the earliest in bits 7:0: word[8j+m] = byte j, bit m.
Where the 32-bit boundary falls in the stream is set by reset; the checker is self-synchronising.

## Phase detector and loop filter (cdr)

Each word w, with data bits d_k and edge samples e_k (e_k half a UI before d_k), p_k = d_{k-1} (for
k = 0, bit 31 of the word before), c_k = d_k:

    where p_k != c_k:  up_k = (e_k == p_k)     the edge sample still reads the earlier bit: clock early
                       dn_k = (e_k == c_k)     it already reads the later bit: clock late
    U = sum up_k,  D = sum dn_k,  v = sign(U - D)          (code up = clock later)

The vote is registered; the filter runs once a word with phi in codes (6 integer bits, 14 fractional,
modulo 64):

    I[w+1]   = I[w] + KI v, unless that passes +-3/8 code a word (then I[w])
                                                          KI = 2^-10 (acquiring) or 2^-12 (tracking)
    phi[w+1] = phi[w] + KP v + I[w+1]                     KP = 2^-3 code

200 ppm of the bit rate is 32 x 200e-6 x 16 = 0.1024 code a word. The integrator settles with a time
constant of KP/KI words: 128 in the acquiring gear, 512 in the tracking gear. |KP v + I| <= 1/2 code,
so int(phi) moves by at most one code a word.

Mean phase and rate. With votes frozen (margin scan, settle, hold) phi stands on the loop's mean phase
and advances at its mean rate, not at whatever the bang-bang dither left in phi (about 0.5 code rms on
the stand-in) and in I:

    loop running:  A[w+1] = A[w] + (I[w] - A[w]) / 16
                   M[w+1] = M[w] + A[w] + (phi[w] - M[w]) / 16
    votes frozen:  A[w+1] = A[w];   I held;   M[w+1] = M[w] + A[w]
                   phi[w+1] = M[w+1]                       when |M[w] - phi[w]| <= 1/2 code
                   phi[w+1] = phi[w] + A[w] +- 1/2 code    toward M, otherwise

With A as its rate M follows a 200 ppm phase ramp with no lag (a plain average would trail it by 1.6
codes); through the frozen counts M advances by A alone and each re-lock corrects it, which a longer
mean does less well (notes/logic-scan-reference.md). |phi[w+1] - phi[w]| <= 7/8 code. integ_clr holds I
and A at 0; force_phi_en walks phi (and M) one code a word to FORCE.phi.

Stages, for 77.76 MHz (notes/logic-filter-timing.md): the cdr registers its control inputs (loop
running, integrator clear, gear, force, offset) on entry; the filter reads only registers (the
integrator's step, 0 or KI v, is chosen by comparing the registered I with constants, so phi's sum is
phi + I + a selected constant); the codes are made from the registered phi a word later:

    pie walks toward e = int(phi)           loop running, forced, or frozen at offset 0
                     e = int(phi - 1/2)      a scan offset held (votes frozen, offset not 0), kept
                                             at the last held code while phi - 1/2 stays within a
                                             quarter code outside that code's cell
    pid walks toward e + 8 + offset (mod 64)
    each by at most one code a word, the shorter way round

so an offset step and a phi step in one word are taken one after the other. Why the held code is
int(phi - 1/2): the bang-bang loop alternates two codes and dithers phi about the boundary between
them, so the mean phase that the frozen phi stands on lies on that boundary, and int(phi) picked one
code or the other by chance at each offset, a code's jump in the sampling place between offsets of one
scan (notes/logic-scan-coin-toss.md). The applied code int(phi) averages to phi - 1/2, so int(phi - 1/2)
is the code at the loop's mean edge position, half a code from either cell edge in that case; the
quarter code of hysteresis keeps one code over the scan where the mean phase lies elsewhere (wide
crossing spreads). At offset 0 (back, flush, then the re-lock) the codes are int(phi) again, so the
samples whose votes reach the filter after a re-lock starts were taken where the loop left them: a
held code half a code low there pushed the integrator by a few votes at every re-lock
(notes/logic-relock-kick.md). pie is still the code of the CDR's phase, as the reviews fixed it
(pie = phi, pid = phi + 8 + offset): with votes frozen that phase is the loop's mean, and the code of
a mean phase is taken half a code lower. Latency: a word's vote is registered one word_clk edge after
the word register, phi one edge later, the codes one edge after that, and their lines one edge after
the codes (pi_encode); a line reaches the samplers a ck311 cycle or two after it leaves, with no
register in the slice.

## Interpolator lines (pi_encode)

Each slice's code c is sent as its mixer lines. The thermometer holds wQ = triangle(c) lines high from
t0 up (t[k] = 1 sends unit k of both mixers to Q), so it counts up in even quadrants and down in odd
ones, and the selects give the quadrant. The slice makes each line's complement.

| code c | wQ (lines high) | si (I negative) | sq (Q negative) |
|---|---|---|---|
| 0 .. 16 | c | 0 (1 at 16) | 0 |
| 16 .. 32 | 32 - c | 1 | 0 (1 at 32) |
| 32 .. 48 | c - 32 | 1 (0 at 48) | 1 |
| 48 .. 63 | 64 - c | 0 | 1 |

At wQ = 0 (codes 0 and 32) sq carries no weight, and at wQ = 16 (codes 16 and 48) si carries none;
settled, that idle select takes the value of the next quadrant as listed (bench/common.py's
mixer_lines, the analog side's convention). Every code step moves wQ by one, so exactly one thermometer
line changes a step.

The thermometer is registered on word_clk's rising edge from the cdr's code register, so it follows
the code one word later. The selects are registered on word_clk's falling edge, half a word from any
thermometer change, and each loads only while its input has no weight in the thermometer just
registered (sq while t0 = 0, si while t15 = 1), taking the select of the code register, that is of the
code that the thermometer takes next. At a quadrant boundary the line that takes an input's weight to
zero therefore comes first and its select half a word later; leaving zero weight, the select comes
first and the line half a word later. For example, stepping 31, 32, 33 one code a word:

| instant | t (lines high) | si sq | the mixer holds |
|---|---|---|---|
| rise, the code register at 32 | 1 (t0) | 1 0 | 31 |
| rise, the code register at 33 | 0 | 1 0 | 32 |
| fall | 0 | 1 1 (sq under no weight) | 32 |
| rise | 1 (t0) | 1 1 | 33 |

A select and the line beside it never arrive together, so the mixer never holds a code two steps away
(t0 falling with sq rising would give code 33 for a moment between 31 and 32). The lines are
plain flip-flop outputs, glitch-free, and a line that changes near a mixer edge moves that edge by at
most one step.

The SDC holds each kind of line to its own half of the word at the port: a thermometer line must be
out by word_clk's fall (output delay 6.43 ns against the rise) and a select by the next rise (0 ns), so
neither overtakes a line of the other kind launched after it.

Checked at every instant, rising and falling edges both, by `tb/unit/run.py pi_encode` (Icarus): every
code reached both ways and held, 130 steps without a pause each way (through every boundary and the
wrap 63 <-> 0), a reversal at every code, and 20,000 words of random -1/0/+1 steps; at each instant a
thermometer, at most one line changed (on a rising edge only), a select changed only with its input at
zero weight before and after, the mixer's code one step at most from the last instant and equal to the
code register's value of a word before, and the settled lines equal to bench/common.py's mixer_lines.
`tb/unit/run.py pi_encode_proof` proves the same rules by k-induction (SymbiYosys, yices) for every
sequence of -1/0/+1 steps from power-on, with home codes 0 and 8.

## PRBS7 (prbs7)

Generator: x^7 + x^6 + 1 as tools/prbs.py; b[n] = b[n-7] ^ b[n-6] shifted in at the bottom of a 7-bit
state, 32 steps a word. Checker: flag_n = r[n] ^ r[n-6] ^ r[n-7] over the word, the seven bits before
it from a history register; one wrong bit raises up to three flags. A word is errored when it has a
flag or fewer than MIN_TRANS = 8 transitions among its 31 neighbour pairs; PRBS7 has at least 10 in any
32 bits, so a clean word never trips the rule, while an all-zero input, which satisfies the recursion,
is errored every word [R5].

## Reach search and margin scan (reach_search)

For each reach code c = 0..7:

1. SETTLE: reach = c; votes frozen, integrator held at 0, SETTLE_WORDS words [R6].
2. ACQ: loop running; acquired when LOCK_WORDS consecutive words are clean with the loop running; no
   lock within ACQ_TIMEOUT: margin 0, next code.
3. TRACK: loop running TRACK_WORDS words (TRACK_COARSE of them in the acquiring gear, then the
   tracking gear, which stays on through the scan), so that the integrator holds the frequency offset
   before its votes are frozen.
4. SCAN_PASSES = 2 passes; in each, for each data offset o = -8, -7, .. +7 in turn [R3; second review
   of the plan, case 3]: WALK (votes frozen; offset = o, which pid reaches one code a word), PIPE
   (PIPE_WORDS), COUNT (SCAN_WORDS words; the judged ones, see below, add to the offset's judged and
   errored counts), BACK (offset 0, votes still frozen), FLUSH (PIPE_WORDS, so that no vote from the
   offset code reaches the filter), RELOCK (loop running, RELOCK_WORDS consecutive clean words). A
   time-out in BACK or RELOCK ends the code's scan; offsets not counted in that pass count nothing.
5. SUM: walking out from offset 0, right to +7 and then left to -8, each offset adds
   max(0, CREDIT_ERRS - e) / CREDIT_ERRS code, e its errored judged words over both passes, and the walk
   stops at the first offset that adds nothing. Offset 0 must be clean (counted in both passes, at least
   32 words judged, none errored), else the margin is 0; an offset with fewer than 32 judged words adds
   nothing. A clean offset adds a code, an offset with 1 to 7 errored words of those judged (128 at
   0 ppm, about 64 at +-200 ppm) a fraction, one with 8 or more nothing: a rare error at the eye's edge
   moves the margin by an eighth of a code, not a code.
6. SCORE: the margin register holds the sum rounded to whole codes (0..16, one code = UI/16); SCANMAP the
   clean offsets.
7. PICK (after code 7): the lowest code whose sum is within half a code of the widest. The sum of one
   code moves by up to about half a code either way over start phases and +-200 ppm (the logic bench's
   channels, below), so a smaller difference between two codes is not resolved; between such codes the lower one has the more transimpedance and the
   less bandwidth, so the larger swing at the samplers for the same input noise density and the less
   integrated noise: the more SNR at the same eye width. centre = (right - left) >>> 1, with left and
   right the clean offsets of that code's run below and above 0.

Words judged on a frozen fractional phase. With a frequency offset the frozen phase advances by the
mean rate and the held edge code steps once every 1/rate words (about 10 at 200 ppm), so between two
steps the samples slide over a code against the data; a count that judged every word would see each
offset smeared over a code, and the eye would read about a code narrower at +-200 ppm than at 0 ppm.
reach_search keeps F, the fraction of the frozen phase within the held code: set at each step of pie
while an offset is held (to 1/4 after a step up and 3/4 after a step down, where the cdr's quarter code
of hysteresis makes the steps come) and advanced by the integrator's rate between steps. A word is
judged only when its codes were used with F in the middle half of the code (F's top two bits 01 or 10,
JUDGE_LAG words before the word's flag), so every judged word sits within a quarter code of the middle
of the held code's cell, the place the samples hold at 0 ppm. When the phase moves less than a code in
a count (|I| < 1/64 code a word) every word is judged. At +-200 ppm about half the words are judged.

found = 0 after code 7 (no code locked with a clean offset 0) ends the bring-up in FAIL, cause 1.

## Sequencer and the lock rule

reset -> BIAS (BIAS_WORDS) -> SEARCH -> SETTLE (SETTLE_WORDS at the chosen code, votes frozen,
integrator 0) -> ACQ (final acquire) -> LOCKED. With force_reach_en set when BIAS ends, or at start, the
search is skipped. start trains again from SEARCH in any state. Each conditional wait has a time-out:
the search's own (ACQ_TIMEOUT, WALK_TIMEOUT, RELOCK_TIMEOUT) and a watchdog of their sum over eight
codes and sixteen offsets (cause 3); the final acquire FINAL_TIMEOUT (cause 2).

Lock: `locked` rises when, in the final acquire, LOCK_WORDS = 128 consecutive words are clean (no checker
flag, at least 8 transitions) with the loop running. LOCKTIME counts the words from the start of the
final acquire to that word: the lock row's figure. `locked` and `fail` are cleared only by reset and
start: in mission the far end may stop sending PRBS7, so a checker flag there does not drop `locked`.
The mission offset is 0, or the best code's centre with CTRL.centre.

## Synthesis and a timing estimate

`python3 tb/unit/static_check.py` (logic at commit 98cbe9d, design-time): Verilator 5.046
`--lint-only -Wall` 0 warnings, no waiver (bits 15:14 of reg_wdata, which no register takes, are
reduced into a net named unused_wdata, which Verilator's -Wall accepts by its name); Yosys 0.69
`read_slang` + `synth -top rx_logic`: `check -assert` clean, no latch, 7,111 generic cells; mapped to
sg13g2_stdcell (typical, 1.20 V, 25 C Liberty; `dfflibmap` + `abc`, no placement): 6,393 cells of which
1,045 flip-flops (sg13g2_dfrbpq_1; the four select flip-flops of each slice with an inverter on their
clock), 105,750 um^2 of cell area. At d7c8b8c, before reach_search's margins and picked figures were
read from the sums and maps they copied (notes/flow-cost-search-copies.md): 7,441 generic cells, 6,687
mapped, 1,112 flip-flops, 109,481 um^2 (at 23c839c, with Gray codes: 6,588 cells, 1,084 flip-flops,
107,564 um^2; at 77f5246: 4,801 cells, 790 flip-flops, 79,352 um^2). Icarus 13 compiles it with no
message.

A pre-placement timing estimate, not the flow's: Yosys mapped to the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty with `abc -D 12860`, OpenSTA with ck311 at 3.215 ns, word_clk generated from it
(divide by 4) at the deserialiser's word_clk flip-flop, ideal clocks, no derate, d and e 0.45 ns after
ck311's fall, setup and hold to the flip-flops' data pins. Logic at 23c839c: worst setup slack, slow:
word_clk to word_clk +3.56 ns (the pick's code pointer through the centre of the chosen code's scan map
to best_centre), ck311 to ck311 +0.63 ns (the 64-load word-register enable, unbuffered), the word
transfer ck311 to word_clk +2.76 ns (checked over one ck311 cycle; it has two); fast: word_clk
+8.87 ns. Hold: +0.29 ns slow, +0.12 ns fast. At 43465be the same script gave word_clk +5.78 ns slow.
The reset nets (about 1,000 loads, unbuffered) fail recovery in this estimate, as before; the flow
buffers them. Scripts: design-time, not committed (a Yosys and an OpenSTA call as above).

## Checks and their figures

All from RTL simulation, with the logic at commit d7c8b8c (the line encoders) unless a row says
otherwise; "stand-in" is the unit benches' own link (tb/unit/standin_link.sv: an ideal eye of a given
width, crossings spread uniformly over the rest of the UI, ppm offset, the code that the lines give
applied 2 ck311 cycles after they leave); "model" is the real-number model of the slice (model/,
docs/model.md). The machine was shared (load 5 to 6 on 8 cores) for every CPU figure below.

| check | command | result |
|---|---|---|
| deserialiser pairing, bit order, word_clk timing, word_clk running through rst_n (two ck311 cycles high and two low at every edge) | `python3 tb/unit/run.py deser` (Icarus) | 0 failures, 96 words |
| PRBS7 generator against tools/prbs.py; checker: clean, dead word, flipped bit (3 flags), stuck 0 (caught by the transition rule alone), stuck 1, inverted, 0101, noise, injected bit | `python3 tb/unit/run.py prbs7` (Icarus) | 0 failures |
| one code a word with saturated and random votes, offset jumps -8 <-> +7 and walks, forced phases round the circle; rst_n for 1 and 50 words from codes 30 / 38 and 33 / 41: home (0 / 8) one code a word and kept there | `python3 tb/unit/run.py codes` (Icarus) | 0 failures |
| the line encoder at every edge (see "Interpolator lines") | `python3 tb/unit/run.py pi_encode` (Icarus) | 0 failures; 21,351 words, 42,702 instants, 14,007 code steps and as many line steps, 636 select changes, 9,967 settled checks |
| the same rules proved for every reachable state | `python3 tb/unit/run.py pi_encode_proof` (SymbiYosys, k-induction, depth 6, yices) | proved for both home codes (0, 8). Four broken copies of the encoder (selects on the rising edge; selects on the falling edge with no zero-weight gate; si gated by t14; the thermometer filled from t15 down; design-time) each fail both the bench and the proof |
| lock from 16 start phases x (-200, 0, +200 ppm) within 4,000 words, then 512 words with no errored word and no data sample outside the eye | `python3 tb/unit/run.py lock` (Verilator; stand-in) | worst 225 words (0.5 UI eye), 246 words (0.3 UI eye); 0 failures. With the Gray codes (23c839c, the stand-in applying them 4 ck311 cycles after they left, 2 less than now) 194 and 230. With LOCK_WORDS = 64 (logic of 43465be) the 0.3 UI eye had 1 failure: one data sample outside the eye after lock at +200 ppm (notes/logic-lock-transient.md) |
| bring-up: graded eyes at -200 / 0 / +200 ppm, one open code, every code dead | `python3 tb/unit/run.py train` (Verilator; stand-in) | code 3 (0.70 UI) found at each, margin 11 / 11 / 11 codes; every open code within its bounds; one open code found (margin 8, 0.50 UI); all dead: fail, cause 1, margins 0; bring-up 37,315 to 37,380 words. With the Gray codes (23c839c): margins 10 / 11 / 10 and 7. Over 17 start phases of the far end's bits (`+theta=k/17`, design-time) 3 runs miss checks: at theta 0.47 and 0.53 the R3 check of code 3 (12 codes at 0 ppm against 10 at -200 or +200 ppm), at 0.94 code 4's margin of 10 above its 0.55 UI eye's bound of 9 and level with code 3's. The logic of 23c839c missed the R3 check in 3 of 17 start phases of its own sweep, that of 43465be in 3 of 10 |
| reset with X inputs: both resets from X, then rst_n alone and por_n alone mid-run | `python3 tb/reset/run.py` (Icarus) | unknown_outputs = 0 over 16,040 samples of all 90 output bits |
| the logic bench around the model | `tb/logic/logic_bench.py` (the model's bench; its block-data case tests/cases/model_blocks_synth.json), logic built by `make -f model/model.mk OUT=D` | 106 cases, 318 checks, 0 failures, cpu_s 155.6 (`signoff sim signoff/rx.toml logic --out runs/logic2`, with the reset test: 0 unknown outputs, reset_cpu_s 7.9); no line fault counted in any run; reset_after_lock: locked at pie 44, pid 52, rst_n for 4 words, home 43 words after rst_n, locked again on code 4 33,388 words after rst_n (a copy with the codes and lines cleared by rst_n, design-time: home in 4 words, 7 line and code faults, the case missed; notes/logic-reset-walk.md). Over the 48 runs of each reach (16 start phases x -200, 0, +200 ppm) the code found is the bench channel's best, code 4, in every run; its margin is 13 codes in all 48 long-reach runs, 13 in 42 short-reach runs and 14 in 6 (logic of aa306cf, the Gray codes, on the same machine: 105 cases, 311 checks, 0 failures, cpu_s 148.1; margins 13 in 47 long-reach runs and 12 in one at -200 ppm, 13 in 40 short-reach runs and 14 in 8; notes/logic-judge-lag-lines.md). Design-time, from the per-offset counts: the sum (before rounding) of code 4 spans 12.25 .. 13.00 codes (long reach) and 12.75 .. 14.00 (short); code 4 is wider than code 3 by 1.8 codes or more in every long-reach run, and code 5 is never wider than code 4 in short reach, where their eyes are closest. At 77f5246 and 43465be: 6 and 2 failures, all R3 (spans 11..14 and 12..15, and 11..14 and 13..15) |
| lock and bring-up on the model | `python3 model/run_model.py all --blocks tests/cases/model_blocks_synth.json` | lock_words 172 (worst of 68 runs: 17 start phases x +-200 ppm x both reaches, reach code set), no run failed to lock, no line fault; long reach code 2, margin 11, pie 59, pid 3; short reach code 0, margin 14; bring-up 45,251 words. Logic of aa306cf (Gray codes), the same case and command: lock_words 174, long reach code 2, margin 11, pie 60, pid 4, short reach code 0, margin 14, bring-up 45,252 words. Both lock on the same dither pair (pie 59 / 60; its mean over the last 120 words of training 59.49 with the Gray codes and 59.54 with the lines), so pie and pid differ by the sample of that pair that the run prints |
| the same on the block data of bench blocks at tt (schematic; design-time run folder, not committed) | `python3 model/run_model.py all --blocks <blocks at tt>` (logic at 23c839c) | long reach: code 1, margin 9 (codes 0..7: 7, 9, 9, 9, 8, 8, 8, 8), pie 58, pid 2; short reach: code 0, margin 14; lock_words 197 (131 with the logic of 43465be, which found long-reach code 3, margin 8); bring-up 45,274 words (31,175); train at +200 / -200 ppm on the same data: bring-up 45,305 / 45,332 words, long reach code 0, margin 10 |

`make test` runs the unit benches (deser, prbs7, codes, lock, train), the static checks and the
reset test (tests/test_rtl_logic.py), the encoder's bench and proof (tests/test_pi_encode.py), and
checks that each runner exits non-zero with no simulator on PATH.

A deliberate fault was tried on a copy: the checker without its transition rule. The prbs7 unit bench
fails (15 stuck-at-0 words not errored), and so does the model's logic bench (7 failures with the logic
of d2171d3; 5 with the logic of 23c839c, the fault applied by tests/faults/logic_no_transition_check.patch:
the dead code 3 chosen with margin 16; with every code dead, `locked`, no `fail`, every margin 16).

## Not done here

- PIPE_WORDS is set by the latency as designed and JUDGE_LAG by the latency measured on the model, not
  on transistors; the model assumes the lines act a ck311 cycle after they leave (docs/model.md).
- The lines change at an arbitrary point of the slices' own clocks. That a line moving near a mixer
  edge moves it by at most one step is the slice's to show: bench pi drives the lines as pi_encode
  does (thermometer on word_clk's rise, selects half a word later, word_clk locked to the I clock so
  the line edges pass every position against the mixers' crossings) and prints the largest period
  change (row pi_step_jump, docs/blocks/pi.md).
- The search takes about 45,000 words (0.58 ms) with two passes, against about 31,000 with one; the
  BRINGUP register saturates at 65,535.
- On the stand-in, whose crossings spread evenly over up to 70 % of the UI and give the detector little
  gain, the R3 agreement still misses in some start phases (above); the model's bench channels and the
  tt block data meet it.
- The reach-code settle: the model's settle on the synthetic block case is 2,713 ns (codes 0 -> 7),
  which would need SETTLE_WORDS >= 317; that case is made up; SETTLE_WORDS follows bench reach_step.
- The flow (SDC, placement, routing, slack at the slow and fast corners) belongs to `flow/`.
