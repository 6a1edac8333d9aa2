## creg

No failure met in the first cut (`benches/dev/creg_capture.sp`, tt, 27 C, 1.8 V).
