# Runner case tests

package require tcltest
namespace import ::tcltest::*

test runner-1.1 {a test that passes} -body {
    expr {1 + 1}
} -result 2

test runner-1.2 {a listed test that raises an error} -body {
    error "1 + 1 is not 3"
} -result 3

test runner-1.3 {a test that raises an error} -body {
    error "1 + 1 is not 3"
} -result 3

test runner-1.4 {a listed test that breaks} -body {
    break
} -result 3

cleanupTests
