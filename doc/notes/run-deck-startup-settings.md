# Recorded decks ran without signoff's start-up settings

## What was seen

bench/pfd.sp at ss and -40 C read pd_linearity_ps = 17.66 through
bench/run_deck.py and 16.26 through `signoff sim` with the deck entered as a
bench of a scratch configuration, and skew_max_ps 17.15 against 17.83. The
corner headers of the two runs were the same. run_deck.py also left the
ngspice thread count unset.

## Cause

signoff runs every deck with its own .spiceinit (one thread, ng_nomodcheck,
norefvalue, numdgt=10 and ngbehavior=hsa). run_deck.py wrote none, so the
recorded decks ran with ngspice's defaults.

## Fix

run_deck.py writes the same settings into each run folder, and the same run
then gave signoff's figures to the last digit. Every record but dr3 was made
again. The figures at tt moved by 0.4% or less. At the other corners most
moved by a few percent, the shifter's current at ff from 154 to 161 uA and the
pump's mismatch at ss from 1.82 to 1.86%. Small differences moved more, such as
start_free_diff_ratio at ss and -40 C (0.23 to 0.27), whose start still
fails.
