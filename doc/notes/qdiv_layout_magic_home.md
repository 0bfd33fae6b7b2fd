# Magic crashed with HOME unset

`make layout` ran Magic 8.3.629 in batch with the environment it was given. With HOME set to
an empty folder or to an empty string it drew the block, but with HOME unset it ended with a
segmentation fault (exit 139) before writing anything. The make target now gives Magic its
own HOME (build/layout), so the block is drawn the same way in CI, in a fresh clone and in a
folder whose path has capitals.

`make loop` hit the same crash later, inside `signoff sim`, which extracts sq_qdiv with Magic
in the environment it is given: run with HOME unset, every row of the loop bench came back not
measured (magic exited with -11). The loop targets now hand signoff build/home when HOME is
unset or empty.
