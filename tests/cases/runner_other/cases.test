# Runner case tests

package require tcltest
namespace import ::tcltest::*

test runner-1.1 {a test that passes} -body {
    expr {1 + 1}
} -result 2

test runner-1.2 {a level far past the listed one} -body {
    format "X at %.3f V" 0.120
} -result {}

test runner-1.3 {a level within the listed one} -body {
    format "X at %.3f V" 0.089
} -result {}

cleanupTests
