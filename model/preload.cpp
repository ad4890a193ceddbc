// ------------------------------------------------------------------------------
// preload.cpp   Lock-state preload template
// ------------------------------------------------------------------------------

#include "preload.h"

#include <cctype>
#include <fstream>
#include <sstream>

namespace bhiclk {

namespace {

// ------------------------------------------------------------------------------
// Expression parser, C precedence
// ------------------------------------------------------------------------------

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    int64_t parse() {
        const int64_t value = parse_or();
        skip();
        if (position_ != text_.size()) fail("unexpected '" + text_.substr(position_) + "'");
        return value;
    }

private:
    void skip() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    bool take(const std::string& token) {
        skip();
        if (text_.compare(position_, token.size(), token) != 0) return false;
        // "<" must not take the first half of "<<"
        if (token.size() == 1 && (token == "<" || token == ">") && position_ + 1 < text_.size() &&
            text_[position_ + 1] == token[0])
            return false;
        position_ += token.size();
        return true;
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw PreloadError("expression '" + text_ + "': " + what);
    }

    int64_t parse_or() {
        int64_t value = parse_xor();
        while (take("|")) value |= parse_xor();
        return value;
    }
    int64_t parse_xor() {
        int64_t value = parse_and();
        while (take("^")) value ^= parse_and();
        return value;
    }
    int64_t parse_and() {
        int64_t value = parse_shift();
        while (take("&")) value &= parse_shift();
        return value;
    }
    int64_t parse_shift() {
        int64_t value = parse_sum();
        for (;;) {
            if (take("<<")) value = static_cast<int64_t>(static_cast<uint64_t>(value) << parse_sum());
            else if (take(">>")) value >>= parse_sum();
            else return value;
        }
    }
    int64_t parse_sum() {
        int64_t value = parse_product();
        for (;;) {
            if (take("+")) value += parse_product();
            else if (take("-")) value -= parse_product();
            else return value;
        }
    }
    int64_t parse_product() {
        int64_t value = parse_unary();
        for (;;) {
            if (take("*")) {
                value *= parse_unary();
            } else if (take("/") || take("%")) {
                const char op = text_[position_ - 1];
                const int64_t divisor = parse_unary();
                if (divisor == 0) fail("division by zero");
                value = (op == '/') ? value / divisor : value % divisor;
            } else {
                return value;
            }
        }
    }
    int64_t parse_unary() {
        if (take("-")) return -parse_unary();
        if (take("+")) return parse_unary();
        if (take("~")) return ~parse_unary();
        if (take("(")) {
            const int64_t value = parse_or();
            if (!take(")")) fail("missing ')'");
            return value;
        }
        return parse_number();
    }
    int64_t parse_number() {
        skip();
        const size_t start = position_;
        int base = 10;
        if (text_.compare(position_, 2, "0x") == 0 || text_.compare(position_, 2, "0X") == 0) {
            base = 16;
            position_ += 2;
        }
        const size_t digits = position_;
        while (position_ < text_.size() && std::isxdigit(static_cast<unsigned char>(text_[position_])) &&
               (base == 16 || std::isdigit(static_cast<unsigned char>(text_[position_]))))
            ++position_;
        if (position_ == digits) fail("number expected at '" + text_.substr(start) + "'");
        return std::stoll(text_.substr(digits, position_ - digits), nullptr, base);
    }

    const std::string& text_;
    size_t position_ = 0;
};

std::string substitute(const std::string& text, const std::map<std::string, int64_t>& values,
                       const std::string& where) {
    std::string result;
    for (size_t i = 0; i < text.size();) {
        if (text[i] != '{') {
            result += text[i++];
            continue;
        }
        const size_t close = text.find('}', i);
        if (close == std::string::npos) throw PreloadError(where + ": unclosed '{'");
        const std::string name = text.substr(i + 1, close - i - 1);
        const auto found = values.find(name);
        if (found == values.end()) throw PreloadError(where + ": unknown placeholder {" + name + "}");
        result += "(" + std::to_string(found->second) + ")";
        i = close + 1;
    }
    return result;
}

}  // namespace

int64_t evaluate_expression(const std::string& text) {
    Parser parser(text);
    return parser.parse();
}

// ------------------------------------------------------------------------------
// Template
// ------------------------------------------------------------------------------

std::vector<PreloadEntry> read_preload(const std::string& path,
                                       const std::map<std::string, int64_t>& values) {
    std::ifstream file(path);
    if (!file) throw PreloadError(path + ": cannot be opened");

    std::vector<PreloadEntry> entries;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        const size_t hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        std::istringstream stream(line);
        std::string name;
        if (!(stream >> name)) continue;
        std::string rest;
        std::getline(stream, rest);
        const std::string where = path + ":" + std::to_string(number);
        if (rest.find_first_not_of(" \t\r") == std::string::npos)
            throw PreloadError(where + ": no value for " + name);
        try {
            entries.push_back({name, evaluate_expression(substitute(rest, values, where)), number});
        } catch (const PreloadError& error) {
            throw PreloadError(where + ": " + error.what());
        }
    }
    if (entries.empty()) throw PreloadError(path + ": no entries");
    return entries;
}

}  // namespace bhiclk
