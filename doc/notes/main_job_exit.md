# make loop failed after a locked run

`make loop` ran the typical loop through `signoff sim`, which exits 1 while any row of the
bench is open. The agreement rows print nothing until the model is compared, so the job exited
1 after a locked run and never copied the lock plot.

The job now keeps the sim's output, fails only when the bench printed no figures or when an
open row is missing from signoff/pending, copies the plot, and lists the rows still open.
