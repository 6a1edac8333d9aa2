# Review table

Each finding of the design review (DR-1 to DR-15) is listed with the test or run that shows it
handled and that run's latest result. "Not built yet" means that the part or the run that would
show it does not exist yet; such parts are listed in `signoff/pending`.

REVIEW_TABLE
