# Runner case tests

package require tcltest
namespace import ::tcltest::*

test runner-1.1 {a test that passes} -body {
    expr {1 + 1}
} -result 2

test runner-1.2 {a test that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
