* includes itself
.include tests/cases/model_include_loop.inc
