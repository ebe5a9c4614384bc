# Noise spectra at tt

The four spectra are copied from one run of the noise bench, `signoff sim signoff/havlic.toml noise --corner tt --samples 0`, at 27 C with 3.3 V and 1.2 V on the extracted counter core. The bench's .noise runs wrote them with `wrdata`. The unit tests read them as a known answer for the noise estimate that the model and trim benches take.
