# Watchdog tripped by the first window after reset

The first lock case went from PRESET to HOLD 1.4 µs after reset, with the reference running. The watchdog's limit is twice the last window's count, and it took that count from the first window edge after reset, which closes a window that started at the release of the ctlclk reset, not at a window edge. That partial window gave a limit far below a whole window, and the next whole window passed it.

The limit now stays at full scale after a reset or an entry into PRESET until a whole window has been counted, and the entry into PRESET also clears the running count and the overdue flag in the same cycle. Before that, the registered overdue flag from a hold was still set on the first cycles of PRESET, which sent the controller straight back to HOLD. Seen in lock_n12 and ref_loss_search of the logic bench.
