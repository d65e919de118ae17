# Wake bench started from a header that was already on

The first wake deck at tt reported a wake-up of 101 ns, well below the about 150 ns that the sampling edges alone take. The deck ran the sequencer with the 29-cycle refresh period of the pattern bench, so a timed refresh pass had turned the header on 0.6 ns before sleep_n rose, and pgood was already high at the edge that sampled the wake. The run did not start from a fully gated periphery.

The access and wake decks now run the product sequencer (300-cycle period), and only the pattern deck uses the shortened one. The wake bench also fails when hdr_en is high as sleep_n rises. The rerun gives 151.5 ns at tt.
