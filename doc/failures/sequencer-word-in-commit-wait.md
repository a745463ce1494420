# Word loaded without done when pd rises in the commit wait

The self-checking sequencer bench raises `pd` at random points of a read. At the last two of the
three cycles between the last capture and the commit, a rising `pd` lets `word` load the read
while `done` stays low. The bench counted each case as a broken promise ("word changes only when
done rises"). With the core model at typical parameters it found 30 such cases in 28550 cycles,
and nothing else. A directed sweep of the `pd` edge in 20 ns steps after the last capture edge
showed the window from 110 to 290 ns, that is the second and third cycles of the wait.

## Cause

The commit of `word` is decided from the synchronised request (`request_sync`), which sees a rising
`pd` two edges late. The clear of `done` acts on `request` itself, without the clock. Inside the
synchroniser's latency the two disagree, so the word of a read that had finished all sixteen
captures is loaded while `done` is held low. When `pd` falls again a new read runs, and `done`
rises with that read's word.

## Fix

The logic is unchanged. A commit that also followed the raw request would sample an asynchronous
signal at the commit edge and could load part of the word, which is worse than a whole word
loaded without `done`. The word in such a case is the read's own sixteen captures, so the
datasheet states the case and tells the chip to read `word` only while `done` is high. The bench
keeps the case: it checks that such a load holds exactly the captures of the read that had
finished, counts these loads apart (30 in its 28,550 cycles), and fails any other change of `word`
while `done` is low.
