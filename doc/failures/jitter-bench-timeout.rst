Jitter bench past its time-out on a loaded machine
==================================================

In the clean-clone sign-off run of commit bc9f576 the jitter bench gave no figure at any corner,
because each run passed the 10 minutes its configuration allowed. That run shared the machine with
six runs of the transistor sweep, and the bench, about 2.6 minutes of one core alone, took more than
ten minutes of wall time there. Its time-out is now 30 minutes, as for the other long benches, and
in the run of commit 02f6e32 it took 4 to 6 minutes a corner on a machine still shared with the
sweep's last runs. The bench's work is unchanged.
