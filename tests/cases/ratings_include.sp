* known-answer deck reached through an .include, as the benches reach the macro
.include tests/cases/ratings_known.sp
