; refers to a constant that was never declared
(declare-const x Int)
(assert (> y 5))
(check-sat)
(get-model)
